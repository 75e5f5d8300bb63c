"""Measurements of the rx bench: thresholds from DC sweeps, DAC step and range, input pole, edge delays."""

import math
import re

import numpy as np

from measure.crossings import crossings
from measure.waves import MeasureError


def read_columns(path, count):
    """Read an ngspice wrdata file holding `count` vectors; return the scale and a (rows, count) array."""
    try:
        data = np.loadtxt(path, ndmin=2)
    except (OSError, ValueError) as error:
        raise ValueError(f"{path}: unreadable ({error})") from error
    if data.shape[0] < 2 or data.shape[1] != 2 * count:
        raise ValueError(f"{path}: expected {2 * count} columns and at least 2 rows, got {data.shape}")
    if not np.all(np.isfinite(data)):
        raise ValueError(f"{path}: non-finite values")
    return data[:, 0], data[:, 1::2]


def read_last_point(path):
    """Every vector of an ngspice ASCII raw file at its last point, as a dict of name to value."""
    try:
        lines = open(path).read().splitlines()
    except OSError as error:
        raise ValueError(f"{path}: unreadable ({error})") from error
    header = {}
    for line in lines:
        if line in ("Variables:", "Values:"):
            break
        key, _, value = line.partition(":")
        header[key.strip()] = value.strip()
    try:
        count = int(header["No. Variables"])
        points = int(header["No. Points"])
        names_at = lines.index("Variables:") + 1
        values_at = lines.index("Values:") + 1
    except (KeyError, ValueError) as error:
        raise ValueError(f"{path}: no ASCII raw header ({error})") from error
    if count < 1 or points < 1 or values_at - names_at != count + 1:
        raise ValueError(f"{path}: {count} variables and {points} points do not match the listing")
    names = []
    for line in lines[names_at:names_at + count]:
        fields = line.split()
        if len(fields) < 3 or fields[0] != str(len(names)):
            raise ValueError(f"{path}: garbled variable line {line!r}")
        names.append(fields[1])
    if len(set(names)) != count:
        raise ValueError(f"{path}: repeated variable names")

    values = [line.split() for line in lines[values_at:] if line.strip()]
    if len(values) != count * points:
        raise ValueError(f"{path}: {len(values)} values, expected {count * points}")
    last = values[-count:]
    if len(last[0]) != 2 or last[0][0] != str(points - 1) or any(len(fields) != 1 for fields in last[1:]):
        raise ValueError(f"{path}: garbled last point")
    try:
        numbers = [float(fields[-1]) for fields in last]
    except ValueError as error:
        raise ValueError(f"{path}: {error}") from error
    if not all(math.isfinite(number) for number in numbers):
        raise ValueError(f"{path}: non-finite values")
    return dict(zip(names, numbers))


def crossing(x, y, level=0.0):
    """Input at which y rises through level exactly once, linearly interpolated."""
    x = np.asarray(x, dtype=float)
    y = np.asarray(y, dtype=float) - level
    if x.shape != y.shape or x.size < 2:
        raise ValueError("sweep and response must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(x)) and np.all(np.isfinite(y))):
        raise ValueError("non-finite values in the sweep")
    if np.any(np.diff(x) <= 0):
        raise ValueError("sweep is not increasing")
    above = y > 0
    changes = np.flatnonzero(above[1:] != above[:-1])
    if changes.size == 0:
        raise ValueError("no crossing inside the sweep")
    if changes.size > 1:
        raise ValueError(f"{changes.size} crossings, expected one")
    k = changes[0]
    if above[k]:
        raise ValueError("response falls through the level, expected a rising output")
    return x[k] + (x[k + 1] - x[k]) * (-y[k]) / (y[k + 1] - y[k])


def worst_error(values, reference):
    """Largest absolute distance of values from reference."""
    values = np.asarray(values, dtype=float)
    if values.size == 0 or not np.all(np.isfinite(values)):
        raise ValueError("no finite values to compare")
    return float(np.max(np.abs(values - reference)))


def dac_figures(mid, up, down, magnitude):
    """LSB and guaranteed range from thresholds at mid code and at +magnitude and -magnitude.

    up is the threshold with os5 high, which must lie above mid; down with os5 low, below it.
    """
    if magnitude <= 0:
        raise ValueError("magnitude must be positive")
    rise = up - mid
    fall = mid - down
    if not (rise > 0 and fall > 0):
        raise ValueError(f"offset DAC moves the threshold the wrong way (up {rise:+.4g}, down {-fall:+.4g})")
    return (up - down) / (2 * magnitude), min(rise, fall)


def input_tau(ratio_imag, frequency):
    """R_os times gate-node capacitance from Im(v(pad)/v(gin)) at one frequency."""
    if not (frequency > 0 and math.isfinite(ratio_imag)):
        raise ValueError("bad frequency or ratio")
    if ratio_imag <= 0:
        raise ValueError("gate node does not lag the pad")
    return ratio_imag / (2 * math.pi * frequency)


def signed_code(code):
    """Offset code os[5:0] as a signed step count: os5 high counts up, os5 low counts down."""
    if not (0 <= code <= 63) or code != int(code):
        raise ValueError(f"code {code} outside 0..63")
    magnitude = int(code) & 31
    return magnitude if int(code) & 32 else -magnitude


def parse_values(text, names):
    """Values printed by ngspice as `name = number`, for every name asked for."""
    found = {}
    for name in names:
        matches = re.findall(rf"^{re.escape(name)}\s*=\s*(\S+)", text, re.M)
        if len(matches) != 1:
            raise ValueError(f"{name}: printed {len(matches)} times, expected once")
        try:
            value = float(matches[0])
        except ValueError as error:
            raise ValueError(f"{name}: {matches[0]!r} is no number") from error
        if not math.isfinite(value):
            raise ValueError(f"{name}: not finite")
        found[name] = value
    return found


def edge_delays(t, pad, out, pad_level, out_level, pad_band, out_band, longest, window=None):
    """Delays (s) from each pad crossing to the output crossing that follows it in the same sense.

    Crossings are taken with a hysteresis band each, so glitches inside a band add no edges. The
    pad and the output must show the same sequence of edges, each output edge within `longest`
    of its pad edge. With a window (t_start, t_stop), only pad edges inside it count. Returns the
    delays of rising and of falling pad edges as two arrays.
    """
    try:
        pad_rise = crossings(t, pad, pad_level, "rising", pad_band)
        pad_fall = crossings(t, pad, pad_level, "falling", pad_band)
        out_rise = crossings(t, out, out_level, "rising", out_band)
        out_fall = crossings(t, out, out_level, "falling", out_band)
    except MeasureError as error:
        raise ValueError(str(error)) from error
    if not longest > 0:
        raise ValueError("longest delay must be positive")
    if window is not None:
        t_start, t_stop = window
        pad_rise = pad_rise[(pad_rise >= t_start) & (pad_rise <= t_stop)]
        pad_fall = pad_fall[(pad_fall >= t_start) & (pad_fall <= t_stop)]

    delays = []
    for starts, ends, sense in ((pad_rise, out_rise, "rising"), (pad_fall, out_fall, "falling")):
        if starts.size == 0:
            raise ValueError(f"no {sense} pad edge")
        following = np.searchsorted(ends, starts, side="right")
        if np.any(following >= ends.size):
            raise ValueError(f"a {sense} pad edge has no output edge after it")
        delay = ends[following] - starts
        if np.any(delay > longest):
            raise ValueError(f"a {sense} output edge comes {1e12 * delay.max():.0f} ps after the pad, "
                             f"past the {1e12 * longest:.0f} ps allowed")
        if np.unique(following).size != following.size:
            raise ValueError(f"two {sense} pad edges map to one output edge")
        delays.append(delay)
    if abs(pad_rise.size - pad_fall.size) > 1:
        raise ValueError(f"{pad_rise.size} rising against {pad_fall.size} falling pad edges")
    return delays[0], delays[1]


def duty_cycle_error(rising, falling):
    """Mean delay of rising pad edges less that of falling ones (s)."""
    rising = np.asarray(rising, dtype=float)
    falling = np.asarray(falling, dtype=float)
    if rising.size == 0 or falling.size == 0:
        raise ValueError("delays of both senses are needed")
    if not (np.all(np.isfinite(rising)) and np.all(np.isfinite(falling))):
        raise ValueError("non-finite delays")
    return float(rising.mean() - falling.mean())


def data_dependent_jitter(rising, falling):
    """Peak-to-peak spread of every edge delay, both senses together (s), so it holds the duty-cycle error."""
    every = np.concatenate((np.asarray(rising, dtype=float), np.asarray(falling, dtype=float)))
    if np.asarray(rising).size == 0 or np.asarray(falling).size == 0:
        raise ValueError("delays of both senses are needed")
    if not np.all(np.isfinite(every)):
        raise ValueError("non-finite delays")
    return float(every.max() - every.min())


def _window(t, v, start, stop):
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    if t.shape != v.shape or t.ndim != 1:
        raise ValueError("time and values must be equal-length vectors")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(v))):
        raise ValueError("non-finite values in the trace")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    if not (start < stop and t[0] <= start and stop <= t[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s lies outside the trace")
    inside = (t >= start) & (t <= stop)
    if np.count_nonzero(inside) < 2:
        raise ValueError("fewer than two points in the window")
    return t[inside], v[inside]


def window_mean(t, v, start, stop):
    """Time average of v between start and stop (s), trapezoidal over the simulator's own steps."""
    t, v = _window(t, v, start, stop)
    return float(np.sum((v[1:] + v[:-1]) * np.diff(t)) / 2 / (t[-1] - t[0]))


def peak_deviation(t, v, reference, start, stop):
    """Largest distance of v from reference between start and stop (s)."""
    _, v = _window(t, v, start, stop)
    return float(np.max(np.abs(v - reference)))

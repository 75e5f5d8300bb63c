"""Eye width and height of NRZ waveforms sampled on a fixed grid of period ui."""

from typing import NamedTuple

import numpy as np

from .crossings import crossings
from .waves import MeasureError, checked_trace


class EyeWidth(NamedTuple):
    width: float   # s
    centre: float  # s, phase in [0, ui) from t = 0


class EyeHeight(NamedTuple):
    height: float    # high_min - low_max, in the unit of v
    high_min: float
    low_max: float


def _check_ui(ui):
    if not ui > 0:
        raise ValueError("ui must be positive")


def _wrap(value, period):
    # Fold the period itself to zero, because np.mod of a tiny negative number returns it.
    wrapped = float(np.mod(value, period))
    return 0.0 if wrapped >= period else wrapped


def eye_width(t, v, ui, threshold, t_start, t_stop, hysteresis=0.0):
    """Widest crossing-free span of the folded eye, with its centre phase.

    Every crossing of threshold within [t_start, t_stop] is folded modulo ui, and the
    largest gap between neighbouring crossings on that circle is the eye, so an eye
    that spans the UI boundary is found whole. For a differential pair pass v = vp - vn
    and threshold 0. Times and ui are in seconds, threshold and hysteresis in the unit
    of v (see crossings).
    """
    _check_ui(ui)
    times = crossings(t, v, threshold, "both", hysteresis)
    times = times[(times >= t_start) & (times <= t_stop)]
    if times.size < 2:
        raise MeasureError(
            f"{times.size} crossings of {threshold:.4g} between {t_start:.4g} and {t_stop:.4g} s, "
            "at least two are needed")

    phases = np.sort([_wrap(time, ui) for time in times])
    gaps = np.diff(np.concatenate((phases, [phases[0] + ui])))
    widest = int(np.argmax(gaps))
    width = float(gaps[widest])
    centre = _wrap(phases[widest] + width / 2, ui)
    return EyeWidth(width, centre)


def eye_height(t, v, ui, phase, threshold, window, t_start=None, t_stop=None):
    """Vertical opening over a window (s) centred on phase (s, from t = 0).

    Each UI whose window lies inside [t_start, t_stop] is decided high when v at its
    centre is above threshold, and low otherwise. The opening is the lowest value of v in any high window less the
    highest in any low window, and it is negative for a closed eye. Values at the window
    ends are interpolated, so a window of 0 takes v at the centre alone.
    """
    _check_ui(ui)
    if window < 0:
        raise ValueError("window must not be negative")
    t, v = checked_trace(t, v)
    start = t[0] if t_start is None else max(t_start, t[0])
    stop = t[-1] if t_stop is None else min(t_stop, t[-1])

    # window centres
    half = window / 2
    first = int(np.ceil((start + half - phase) / ui))
    last = int(np.floor((stop - half - phase) / ui))
    centres = phase + ui * np.arange(first, last + 1)
    centres = centres[(centres - half >= start) & (centres + half <= stop)]
    if centres.size == 0:
        raise MeasureError("no whole window between t_start and t_stop")

    highs = []
    lows = []
    for centre in centres:
        inside = slice(np.searchsorted(t, centre - half, side="right"),
                       np.searchsorted(t, centre + half, side="left"))
        ends = np.interp([centre - half, centre, centre + half], t, v)
        values = np.concatenate((ends, v[inside]))
        if ends[1] > threshold:
            highs.append(values.min())
        else:
            lows.append(values.max())

    if not highs or not lows:
        side = "above" if highs else "below"
        raise MeasureError(f"every eye centre lies {side} {threshold:.4g}, so the eye is not measurable")
    high_min = float(min(highs))
    low_max = float(max(lows))
    return EyeHeight(high_min - low_max, high_min, low_max)


def phase_offset(phase, centre, ui):
    """Offset of a sampling phase from the eye centre, in UI within [-0.5, 0.5).

    Positive means the sample is taken later than the centre.
    """
    _check_ui(ui)
    return _wrap((phase - centre) / ui + 0.5, 1.0) - 0.5


def mean_phase(times, ui):
    """Circular mean of event times (s) modulo ui, in [0, ui).

    Sampling-clock edges are folded on the circle, so edges that straddle the UI
    boundary average to the boundary and not to mid-UI.
    """
    _check_ui(ui)
    times = np.asarray(times, dtype=float)
    if times.size == 0:
        raise MeasureError("no events to average")
    angle = 2 * np.pi * np.mod(times, ui) / ui
    resultant = np.mean(np.exp(1j * angle))
    if abs(resultant) < 1e-9:
        raise MeasureError("events spread evenly over the UI have no mean phase")
    return _wrap(np.angle(resultant) / (2 * np.pi) * ui, ui)

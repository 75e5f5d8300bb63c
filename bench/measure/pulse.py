"""Isolated pad pulses about the receiver's threshold: their shape, and whether the output took them."""

import math

import numpy as np


def pulse_points(base, threshold, amplitude, width, start, ramp):
    """PWL points (time, volts) of one trapezoid pulse from `base` to `amplitude` past `threshold`.

    Each edge spans `ramp` from base to peak, and `width` is the time the pulse spends past the
    threshold. The pulse must be wide enough for its two edges above the threshold.
    """
    values = (base, threshold, amplitude, width, start, ramp)
    if not all(math.isfinite(value) for value in values):
        raise ValueError("pulse settings must be finite")
    if not (amplitude > 0 and width > 0 and ramp > 0 and start >= 0):
        raise ValueError("amplitude, width and ramp must be positive and the start not negative")
    sense = 1.0 if threshold > base else -1.0
    if sense * (threshold - base) <= 0:
        raise ValueError("the base must lie away from the threshold")
    peak = threshold + sense * amplitude
    above = amplitude / abs(peak - base)
    flat = width - 2 * ramp * above
    if flat < 0:
        raise ValueError(f"a {1e12 * width:.0f} ps pulse is narrower than its edges past the threshold")
    rise = start + ramp
    fall = rise + flat
    return [(0.0, base), (start, base), (rise, peak), (fall, peak), (fall + ramp, base)]


def pwl_source(name, plus, points):
    text = " ".join(f"{time:.6e} {volts:.5f}" for time, volts in points)
    return f"{name} {plus} 0 pwl({text})"


def taken(t, out, start, stop, level):
    """Whether out passes `level` between start and stop (s), on the side the level lies.

    A positive level asks for out to rise above it, a negative one to fall below it. Out must rest
    on the other side of zero at the start, so that a receiver which never left its rest state, or
    which rested on the wrong side, is not counted as taking the pulse.
    """
    t = np.asarray(t, dtype=float)
    out = np.asarray(out, dtype=float)
    if t.ndim != 1 or t.shape != out.shape or t.size < 2:
        raise ValueError("time and output must be equal-length vectors of two or more points")
    if not (np.all(np.isfinite(t)) and np.all(np.isfinite(out))):
        raise ValueError("non-finite values in the output")
    if np.any(np.diff(t) <= 0):
        raise ValueError("time is not increasing")
    if not (level != 0 and t[0] <= start < stop <= t[-1]):
        raise ValueError(f"window {start:.4g} to {stop:.4g} s outside the trace, or a zero level")
    rest = np.interp(start, t, out)
    if rest * level >= 0:
        raise ValueError(f"output rests at {rest:.4g} V before the pulse, on the side of {level:.4g} V")
    inside = (t >= start) & (t <= stop)
    values = out[inside]
    return bool(np.any(values >= level) if level > 0 else np.any(values <= level))


def halve(low, high, passed):
    """Bounds after one bisection step at their middle: a pass lowers the top, a miss raises the bottom."""
    if not low < high:
        raise ValueError("the lower bound must lie below the upper")
    middle = (low + high) / 2
    return (low, middle) if passed else (middle, high)


def boundary_width(widths, taken):
    """Narrowest width of a ladder that the receiver took, an upper bound as the rx bench's is.

    The ladder must ascend and be missed below one width and taken from it on.
    """
    widths = np.asarray(widths, dtype=float)
    taken = np.asarray(taken, dtype=bool)
    if widths.ndim != 1 or widths.shape != taken.shape or widths.size < 2:
        raise ValueError("widths and outcomes must be equal-length vectors of two or more")
    if not (np.all(np.isfinite(widths)) and np.all(np.diff(widths) > 0) and widths[0] > 0):
        raise ValueError("widths must be positive and ascend")
    if not taken.any():
        raise ValueError(f"no pulse up to {1e12 * widths[-1]:.0f} ps was taken")
    if taken.all():
        raise ValueError(f"every pulse down to {1e12 * widths[0]:.0f} ps was taken")
    first = int(np.argmax(taken))
    if not taken[first:].all():
        raise ValueError("a wider pulse was missed after a narrower one was taken")
    return float(widths[first])


def filtered_peak(points, threshold, tau, dt):
    """Highest overdrive past the threshold that a first-order pole of `tau` reaches before the pulse
    goes back through the threshold, sampled every dt from the pulse's rest, as the model steps."""
    times, volts = (np.asarray(values, dtype=float) for values in zip(*points))
    if not (tau > 0 and dt > 0):
        raise ValueError("tau and dt must be positive")
    sense = 1.0 if volts[0] < threshold else -1.0
    overdrive = sense * (np.interp(np.arange(0.0, times[-1] + dt, dt), times, volts) - threshold)
    gain = 1.0 - math.exp(-dt / tau)
    state = overdrive[0]
    peak = None
    for value in overdrive[1:]:
        if peak is not None and value <= 0:
            return peak
        state += gain * (value - state)
        if value > 0:
            peak = state if peak is None else max(peak, state)
    raise ValueError("the pulse never goes past the threshold and back")


def fit_pole(boundaries, base, threshold, ramp, dt):
    """Pole and minimum overdrive of the model's receiver from two points of the pulse curve.

    boundaries holds (amplitude, width) at which the receiver starts to take a pulse, the larger
    amplitude first. The pole puts both boundary pulses at one peak filtered overdrive, and that
    peak is the minimum overdrive. Returns (tau, overdrive).
    """
    (high, narrow), (low, wide) = boundaries
    if not (high > low > 0 and wide > narrow > 0):
        raise ValueError("the larger amplitude must need the narrower pulse")

    def gap(tau):
        peaks = [filtered_peak(pulse_points(base, threshold, amplitude, width, 0.0, ramp), threshold, tau, dt)
                 for amplitude, width in ((high, narrow), (low, wide))]
        return peaks[0] - peaks[1], peaks[0]

    low_tau, high_tau = 1e-13, 1e-7
    if not (gap(low_tau)[0] > 0 > gap(high_tau)[0]):
        raise ValueError("no pole puts both boundary pulses at one overdrive")
    for _ in range(80):
        middle = math.sqrt(low_tau * high_tau)
        if gap(middle)[0] > 0:
            low_tau = middle
        else:
            high_tau = middle
    tau = math.sqrt(low_tau * high_tau)
    overdrive = gap(tau)[1]
    if not overdrive > 0:
        raise ValueError(f"the fitted minimum overdrive is {1e3 * overdrive:.1f} mV")
    return tau, overdrive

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

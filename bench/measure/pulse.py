"""Isolated pad pulses about the receiver's threshold: their shape, and whether the output took them."""

import math

import numpy as np

from .waves import MeasureError, checked_trace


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
    try:
        t, out = checked_trace(t, out)
    except MeasureError as error:
        raise ValueError(f"output trace: {error}") from None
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


def pulse_area(points, threshold, dead, dt):
    """Area (V s) past the threshold that a pulse gathers from `dead` after its crossing until it
    goes back through the threshold, on the model's step from the pulse's rest.

    The crossing instant is interpolated between steps and each step adds its overdrive times the
    step, as the model does.
    """
    times, volts = (np.asarray(values, dtype=float) for values in zip(*points))
    if not (dead >= 0 and dt > 0):
        raise ValueError("the dead time must not be negative and the step must be positive")
    sense = 1.0 if volts[0] < threshold else -1.0
    grid = np.arange(0.0, times[-1] + dt, dt)
    overdrive = sense * (np.interp(grid, times, volts) - threshold)
    crossing = None
    area = 0.0
    for index in range(1, grid.size):
        value, last = overdrive[index], overdrive[index - 1]
        if crossing is None and value > 0 >= last:
            crossing = grid[index - 1] + dt * (-last) / (value - last)
        elif crossing is not None and value <= 0:
            return area
        if crossing is not None and grid[index] - crossing >= dead:
            area += value * dt
    raise ValueError("the pulse never goes past the threshold and back")


def fit_area(boundaries, base, threshold, ramp, dt):
    """Dead time and area of the model's receiver from two points of the pulse curve.

    boundaries holds (amplitude, width) at which the receiver starts to take a pulse, the larger
    amplitude first. The dead time gives both boundary pulses one area past it, and that area is
    the one a pulse must gather. Where the narrow pulse gathers no more than the wide one even
    with no dead time, the dead time is zero and the larger area stands. Returns (dead, area).
    """
    (high, narrow), (low, wide) = boundaries
    if not (high > low > 0 and wide > narrow > 0):
        raise ValueError("the larger amplitude must need the narrower pulse")
    shapes = [pulse_points(base, threshold, amplitude, width, 0.0, ramp)
              for amplitude, width in ((high, narrow), (low, wide))]

    def areas(dead):
        return [pulse_area(shape, threshold, dead, dt) for shape in shapes]

    first, second = areas(0.0)
    if first <= second:
        return 0.0, second
    low_dead, high_dead = 0.0, narrow
    for _ in range(60):
        middle = (low_dead + high_dead) / 2
        first, second = areas(middle)
        if first > second:
            low_dead = middle
        else:
            high_dead = middle
    dead = (low_dead + high_dead) / 2
    area = max(areas(dead))
    if not area > 0:
        raise ValueError("no area is left past the fitted dead time")
    return dead, area

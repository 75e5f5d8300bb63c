"""Threshold crossings of sampled waveforms."""

import numpy as np

from .waves import checked_trace

EDGES = ("rising", "falling", "both")


def _interpolate(t, v, threshold, index):
    fraction = (threshold - v[index]) / (v[index + 1] - v[index])
    return t[index] + fraction * (t[index + 1] - t[index])


def crossings(t, v, threshold, edge="both", hysteresis=0.0):
    """Times (s) at which v crosses threshold, linearly interpolated, in time order.

    `edge` is "rising", "falling" or "both". With a hysteresis h > 0 (in the unit of v)
    an edge counts only once v has gone from beyond threshold - h/2 to beyond
    threshold + h/2 (or back), and it is reported at the last crossing of the threshold
    itself before that, so noise inside the band adds no edges.
    """
    if edge not in EDGES:
        raise ValueError(f"edge must be one of {EDGES}, not {edge!r}")
    if hysteresis < 0:
        raise ValueError("hysteresis must not be negative")
    t, v = checked_trace(t, v)

    # raw crossings, interval i to i+1
    above = v > threshold
    rising = np.flatnonzero(~above[:-1] & above[1:])
    falling = np.flatnonzero(above[:-1] & ~above[1:])

    if hysteresis > 0:
        state = np.zeros(v.size, dtype=int)
        state[v >= threshold + hysteresis / 2] = 1
        state[v <= threshold - hysteresis / 2] = -1
        latest = np.maximum.accumulate(np.where(state != 0, np.arange(v.size), 0))
        held = state[latest]
        change = np.flatnonzero((held[1:] != held[:-1]) & (held[:-1] != 0)) + 1

        # each band exit maps to the last raw crossing before it
        up = change[held[change] == 1]
        down = change[held[change] == -1]
        rising = rising[np.searchsorted(rising, up, side="left") - 1]
        falling = falling[np.searchsorted(falling, down, side="left") - 1]

    if edge == "rising":
        chosen = rising
    elif edge == "falling":
        chosen = falling
    else:
        chosen = np.sort(np.concatenate((rising, falling)))
    return _interpolate(t, v, threshold, chosen)


def transition_times(t, v, low, high, longest):
    """Times (s) that v takes to pass from low to high on rising edges, and back on falling ones.

    Each crossing of the first level is paired with the next crossing of the second level in
    the same direction, and a pair further apart than `longest` (s) is dropped as no edge.
    Returns the rising and the falling times as two arrays.
    """
    if not low < high:
        raise ValueError("low must lie below high")
    results = []
    for first, second in ((crossings(t, v, low, "rising"), crossings(t, v, high, "rising")),
                          (crossings(t, v, high, "falling"), crossings(t, v, low, "falling"))):
        times = []
        for start in first:
            later = second[second > start]
            if later.size and later[0] - start <= longest:
                times.append(later[0] - start)
        results.append(np.array(times))
    return results[0], results[1]

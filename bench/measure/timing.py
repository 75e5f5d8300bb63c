"""Edge times of one lane run against those of another run of the same deck."""

from typing import NamedTuple

import numpy as np

from .crossings import crossings
from .waves import MeasureError


class Shift(NamedTuple):
    """Shift of paired edges, each edge of a run less its partner in the other run (s)."""
    count: int
    mean: float
    earliest: float
    latest: float


def edges_between(t, v, threshold, edge, hysteresis, t_start, t_stop):
    """Crossings of threshold between t_start and t_stop (s), in time order."""
    if not t_start < t_stop:
        raise MeasureError(f"empty window {t_start:.4g} to {t_stop:.4g} s")
    times = crossings(t, v, threshold, edge, hysteresis)
    return times[(times >= t_start) & (times <= t_stop)]


def paired_shift(times, reference, longest):
    """Shift of each edge in times from its partner in reference.

    Edges pair in order, so both runs must have the same number of edges in the window, and
    each pair must lie within longest (s). A lost or extra edge fails, because pairing
    past it would compare different edges.
    """
    times = np.asarray(times, dtype=float)
    reference = np.asarray(reference, dtype=float)
    if times.size == 0 or reference.size == 0:
        raise MeasureError("no edges to compare")
    if times.size != reference.size:
        raise MeasureError(f"{times.size} edges against {reference.size} in the reference")
    if np.any(np.diff(times) <= 0) or np.any(np.diff(reference) <= 0):
        raise MeasureError("edge times are not in increasing order")
    shift = times - reference
    worst = int(np.argmax(np.abs(shift)))
    if abs(shift[worst]) > longest:
        raise MeasureError(f"edge {worst} lies {shift[worst] * 1e12:.1f} ps from its partner, "
                           f"more than {longest * 1e12:.1f} ps")
    return Shift(count=int(shift.size), mean=float(np.mean(shift)), earliest=float(np.min(shift)),
                 latest=float(np.max(shift)))

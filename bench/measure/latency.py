"""Arrival, designed latency and crossings of the bits at a receiver output."""

from typing import NamedTuple

import numpy as np

from .crossings import crossings
from .eye import EyeWidth, _wrap
from .prbs import _as_bits
from .waves import MeasureError, checked_trace

# A delay at which more than this share of the bits decide wrongly is not believed.
MOST_ERRORS = 0.25


class Arrival(NamedTuple):
    delay: float   # s, from a bit's start at the launching pad to its start at the output
    errors: int    # bits decided wrongly at mid-bit with that delay
    compared: int


class BoundaryCrossings(NamedTuple):
    crossings: np.ndarray    # output crossings in each boundary's window
    transitions: np.ndarray  # 1 where the sent bits change at that boundary

    @property
    def faults(self):
        """Boundaries whose crossings are not exactly the one transition sent, or none."""
        return int(np.count_nonzero(self.crossings != self.transitions))


def _bit_range(sent, first, count):
    sent = _as_bits(sent, "sent")
    if count < 2 or first < 1 or first + count > sent.size:
        raise MeasureError(f"bits {first} to {first + count - 1} do not lie inside the {sent.size} sent "
                           "with one before them")
    return sent


def arrival(t, v, sent, launch0, ui, first, count, longest):
    """Delay of the sent bits from the launching pad to the output v (threshold 0), up to longest.

    The delay within a UI is the circular mean phase of the output's crossings over the bits
    first to first + count - 1. Each whole UI up to longest is then tried by deciding every
    one of those bits at mid-bit, and the one with the fewest errors is kept. A delay at
    which more than a quarter of the bits are wrong is no delay at all, so it fails.
    """
    sent = _bit_range(sent, first, count)
    t, v = checked_trace(t, v)
    start = launch0 + first * ui
    times = crossings(t, v, 0.0, "both")
    times = times[(times >= start) & (times <= start + count * ui + longest)]
    if times.size < 2:
        raise MeasureError(f"the output crosses zero {times.size} times after the sent bits, "
                           "so their arrival can't be found")
    angle = np.angle(np.mean(np.exp(2j * np.pi * (times - launch0) / ui)))
    fraction = _wrap(angle / (2 * np.pi) * ui, ui)

    bits = sent[first:first + count]
    middles = launch0 + (np.arange(first, first + count) + 0.5) * ui
    best = None
    for whole in range(int(np.ceil(longest / ui)) + 1):
        delay = fraction + whole * ui
        if delay > longest or middles[-1] + delay > t[-1]:
            break
        decided = (np.interp(middles + delay, t, v) > 0).astype(np.uint8)
        errors = int(np.count_nonzero(decided != bits))
        if best is None or errors < best.errors:
            best = Arrival(delay, errors, count)
    if best is None or best.errors > MOST_ERRORS * count:
        found = "no delay fits" if best is None else f"at best {best.errors} of {count} bits are wrong"
        raise MeasureError(f"the output matches the sent bits at no delay up to {longest * 1e12:.0f} ps "
                           f"({found})")
    return best


def designed_bits(instants, launch0, delay, ui):
    """Index of the sent bit whose span at the sampler input holds each decision instant.

    delay is the bits' arrival at the sampler input (see arrival). The instants must fall
    in consecutive bits, one each, because every received bit has its own decision.
    """
    instants = np.asarray(instants, dtype=float)
    if instants.ndim != 1 or instants.size == 0 or not np.all(np.isfinite(instants)):
        raise MeasureError("the decision instants must be a non-empty row of times")
    bits = np.floor((instants - launch0 - delay) / ui).astype(int)
    steps = np.diff(bits)
    if np.any(steps != 1):
        where = int(np.argmax(steps != 1))
        raise MeasureError(f"decisions {where} and {where + 1} fall in sent bits {bits[where]} and "
                           f"{bits[where + 1]}, not in neighbouring ones")
    return bits


def word_decision_edges(even_edges, odd_edges, word_edges, pairs=4, hold=0.0):
    """Sampler clock edges that decided each word's bits, one row a word, in serial order.

    Each row is even, odd, even, odd from the oldest pair to the newest. The newest pair is the
    one shifted into the deserialisers on the last even edge at least hold (s) before the word's
    load edge. Its even bit was decided on the even edge before that shift, its odd bit on the
    odd edge between the two, and each older pair one even period earlier. A row without enough
    edges before its load is all NaN.
    """
    even = np.sort(np.asarray(even_edges, dtype=float))
    odd = np.sort(np.asarray(odd_edges, dtype=float))
    rows = np.full((len(word_edges), 2 * pairs), np.nan)
    for row, load in enumerate(np.asarray(word_edges, dtype=float)):
        shift = int(np.searchsorted(even, load - hold, side="left")) - 1
        first = shift - pairs
        if first < 0:
            continue
        edges = []
        for index in range(first, shift):
            between = odd[(odd > even[index]) & (odd < even[index + 1])]
            if between.size != 1:
                raise MeasureError(f"{between.size} odd sampler edges between the even edges at "
                                   f"{even[index]:.6g} and {even[index + 1]:.6g} s, one is needed")
            edges += [even[index], between[0]]
        rows[row] = edges
    return rows


def boundary_crossings(t, v, sent, first, count, launch0, delay, ui):
    """Output crossings of zero at each boundary between the sent bits first to first + count - 1.

    The boundary before bit k is looked for within half a UI either side of its arrival,
    launch0 + delay + k ui, so the windows tile the time from the middle of the first bit to
    the middle of the last.
    """
    sent = _bit_range(sent, first, count)
    t, v = checked_trace(t, v)
    boundaries = np.arange(first + 1, first + count)
    edges = launch0 + delay + (np.append(boundaries, boundaries[-1] + 1) - 0.5) * ui
    if edges[0] < t[0] or edges[-1] > t[-1]:
        raise MeasureError(f"the boundaries' windows, {edges[0]:.6g} to {edges[-1]:.6g} s, leave the trace")
    times = crossings(t, v, 0.0, "both")
    counts = np.histogram(times, bins=edges)[0]
    transitions = (sent[boundaries] != sent[boundaries - 1]).astype(int)
    return BoundaryCrossings(counts, transitions)


def decodable_eye(t, v, sent, first, count, launch0, delay, ui, step):
    """Widest span of sampling phases at which v decides every one of the sent bits first to
    first + count - 1 (above 0 for a one), with its centre.

    Phases run over one UI from each bit's arrival, launch0 + delay + k ui, in steps of step.
    A span of 0 means that no phase decides every bit; its centre is then meaningless.
    """
    sent = _bit_range(sent, first, count)
    t, v = checked_trace(t, v)
    if not 0 < step < ui:
        raise ValueError("step must lie between 0 and ui")
    starts = launch0 + delay + np.arange(first, first + count) * ui
    phases = np.arange(0.0, ui, step)
    if starts[0] < t[0] or starts[-1] + ui > t[-1]:
        raise MeasureError("the bits' spans at the output leave the trace")
    bits = sent[first:first + count].astype(bool)
    decided = np.interp(starts[None, :] + phases[:, None], t, v) > 0
    good = np.all(decided == bits[None, :], axis=1)

    # longest run of good phases
    padded = np.concatenate(([False], good, [False])).astype(int)
    change = np.flatnonzero(np.diff(padded))
    runs = change[1::2] - change[0::2]
    if runs.size == 0:
        return EyeWidth(0.0, 0.0)
    widest = int(np.argmax(runs))
    width = float(runs[widest] * step)
    middle = phases[change[0::2][widest]] + (runs[widest] - 1) * step / 2
    return EyeWidth(width, _wrap(launch0 + delay + middle, ui))

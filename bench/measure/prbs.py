"""PRBS7 patterns, bit alignment and recovery of the serial stream from the deserialisers."""

from typing import NamedTuple

import numpy as np

from .crossings import crossings
from .waves import MeasureError, checked_trace

PRBS7_PERIOD = 127


class Alignment(NamedTuple):
    lag: int       # received[k + lag] is compared with sent[k]
    errors: int
    compared: int


def prbs7(count, seed=0x7F):
    """`count` bits of PRBS7 (x^7 + x^6 + 1) from a nonzero 7-bit seed.

    Each bit is the feedback bit of a 7-bit Fibonacci register, which is also shifted
    into it, so the bits obey b[n] = b[n-6] xor b[n-7]. The seed holds the seven bits
    before the first, the latest in bit 0.
    """
    if not 0 < seed < 128:
        raise ValueError("the seed must be a nonzero 7-bit value")
    state = seed
    bits = np.empty(count, dtype=np.uint8)
    for n in range(count):
        feedback = ((state >> 6) ^ (state >> 5)) & 1
        state = ((state << 1) | feedback) & 0x7F
        bits[n] = feedback
    return bits


def _as_bits(bits, name):
    array = np.asarray(bits)
    if array.ndim != 1 or array.size == 0:
        raise MeasureError(f"{name} must be a non-empty row of bits")
    if not np.all((array == 0) | (array == 1)):
        raise MeasureError(f"{name} holds values other than 0 and 1")
    return array.astype(np.uint8)


def bit_errors(received, sent, lag, periodic=False):
    """Errors and bits compared with received[k + lag] set against sent[k].

    With `periodic` the sent bits are one period of a repeating pattern, every received
    bit is compared, and received[k] is set against sent[(k - lag) mod len(sent)].
    """
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if periodic:
        expected = sent[np.mod(np.arange(received.size) - lag, sent.size)]
        return int(np.count_nonzero(received != expected)), int(received.size)

    first = max(0, -lag)
    last = min(sent.size, received.size - lag)
    if last <= first:
        return 0, 0
    errors = np.count_nonzero(received[first + lag:last + lag] != sent[first:last])
    return int(errors), int(last - first)


def align(received, sent, periodic=False, min_overlap=None):
    """The lag with the fewest errors, searched over every lag that compares enough bits.

    Without `periodic` the sequences slide past each other and a lag counts only where at
    least `min_overlap` bits overlap (by default the whole shorter sequence), because a
    short overlap can match by chance. With `periodic` every rotation of the sent period
    is tried against all received bits. Ties go to the first lag found.
    """
    received = _as_bits(received, "received")
    sent = _as_bits(sent, "sent")
    if periodic:
        lags = range(sent.size)
        needed = 1
    else:
        needed = min(received.size, sent.size) if min_overlap is None else min_overlap
        if needed < 1 or needed > min(received.size, sent.size):
            raise MeasureError(
                f"an overlap of {needed} bits cannot be had from {received.size} received "
                f"and {sent.size} sent bits")
        lags = range(needed - sent.size, received.size - needed + 1)

    best = None
    for lag in lags:
        errors, compared = bit_errors(received, sent, lag, periodic)
        if compared < needed:
            continue
        if best is None or errors < best.errors:
            best = Alignment(lag, errors, compared)
    return best


def interleave_words(even_words, odd_words, first="even", oldest="q0"):
    """Serial bits rebuilt from the even and odd deserialiser words.

    Each row of a word array holds one parallel load in port order (q3, q2, q1, q0), and
    rows are in time order. `oldest` names the output that holds the earliest of the four
    bits and `first` names the sampler whose bit comes first in each pair.
    """
    if first not in ("even", "odd"):
        raise ValueError("first must be 'even' or 'odd'")
    if oldest not in ("q0", "q3"):
        raise ValueError("oldest must be 'q0' or 'q3'")
    even = np.asarray(even_words)
    odd = np.asarray(odd_words)
    if even.ndim != 2 or even.shape[1] != 4 or even.shape != odd.shape:
        raise MeasureError(f"word arrays of shape {even.shape} and {odd.shape}, need (n, 4) each")
    for name, words in (("even", even), ("odd", odd)):
        if not np.all((words == 0) | (words == 1)):
            raise MeasureError(f"{name} words hold values other than 0 and 1")

    # port order q3..q0 to time order
    if oldest == "q0":
        even = even[:, ::-1]
        odd = odd[:, ::-1]
    pair = (even, odd) if first == "even" else (odd, even)
    return np.stack(pair, axis=2).reshape(-1).astype(np.uint8)


def sample_at_edges(t, clock, signals, vdd, delay=0.0, t_start=None, t_stop=None):
    """Bits of digital waveforms taken `delay` (s) after each rising clock edge.

    The clock edges (with 10 % of vdd of hysteresis) and the bits are both decided at
    vdd/2 (V). Rows are edges in time order and columns follow `signals`. Edges outside [t_start, t_stop], or whose sample
    falls after the end of the trace, are dropped.
    """
    t, clock, *signals = checked_trace(t, clock, *signals)
    if not signals:
        raise MeasureError("no signals to sample")
    edges = sampling_edges(t, clock, vdd, delay, t_start, t_stop)
    samples = np.column_stack([np.interp(edges + delay, t, signal) for signal in signals])
    return (samples > vdd / 2).astype(np.uint8)


def sampling_edges(t, clock, vdd, delay=0.0, t_start=None, t_stop=None):
    """The rising clock edges (s) on which sample_at_edges takes its rows."""
    t, clock = checked_trace(t, clock)
    edges = crossings(t, clock, vdd / 2, "rising", hysteresis=0.1 * vdd)
    start = t[0] if t_start is None else t_start
    stop = t[-1] if t_stop is None else t_stop
    edges = edges[(edges >= start) & (edges <= stop) & (edges + delay <= t[-1])
                  & (edges + delay >= t[0])]
    if edges.size == 0:
        raise MeasureError("no rising clock edge to sample on")
    return edges


def first_bit_time(t, v, threshold, sent, t_start, ui, min_overlap):
    """Time (s) at which sent[0] begins on an NRZ waveform, found by aligning the bits.

    The bit grid is taken from the mean phase of the crossings after t_start, each UI is
    decided at its centre, and the decided bits are aligned with `sent`. Returns the time
    and the bit errors at the best alignment.
    """
    t, v = checked_trace(t, v)
    edges = crossings(t, v, threshold, "both")
    edges = edges[edges > t_start]
    if edges.size < 2:
        raise MeasureError("the waveform has too few edges to find its bit grid")
    phases = np.mod(edges - t_start, ui)
    angle = np.angle(np.mean(np.exp(2j * np.pi * phases / ui)))
    grid = t_start + np.mod(angle, 2 * np.pi) / (2 * np.pi) * ui
    centres = np.arange(grid + ui / 2, t[-1], ui)
    decided = (np.interp(centres, t, v) > threshold).astype(np.uint8)
    result = align(decided, sent, min_overlap=min_overlap)
    return grid + result.lag * ui, result.errors

"""Measurements of the calibration bench: the trip search's probes and the deserialiser words."""

import re
from typing import NamedTuple

import numpy as np

from measure import MeasureError, crossings, sample_at_edges

RAIL = 31
PROBE = re.compile(r"^probe\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s*$")
START = re.compile(r"^start\s+(\S+)\s*$")
VALUE = re.compile(r"^([a-z][a-z0-9_.]*)\s+=\s+(\S+)\s*$")


class Probe(NamedTuple):
    step: int          # signed step of the offset code
    decision: float    # rxp - rxn (V) of the measured receiver
    vddr: float        # V
    vref: float        # V


class Words(NamedTuple):
    ones: int          # ones among every q_even and q_odd bit of the words
    bits: int
    count: int         # words


def code_of_step(step):
    """Offset code os[5:0] of a signed step: os5 high raises the threshold by the magnitude."""
    if step != int(step) or not -RAIL <= step <= RAIL:
        raise MeasureError(f"offset step {step} outside -{RAIL}..{RAIL}")
    step = int(step)
    return 32 + step if step >= 0 else -step


def code_bits(code):
    """os5..os0 of a code, each 0 or 1."""
    if code != int(code) or not 0 <= code <= 63:
        raise MeasureError(f"offset code {code} outside 0..63")
    return [(int(code) >> bit) & 1 for bit in range(5, -1, -1)]


def read_probes(log_text):
    """Probe lines of the trip search, in the order they were run."""
    probes = []
    for line in log_text.splitlines():
        match = PROBE.match(line.strip())
        if not match:
            if line.strip().startswith("probe"):
                raise MeasureError(f"unreadable probe line: {line.strip()!r}")
            continue
        try:
            step = float(match.group(1))
            values = [float(match.group(k)) for k in (2, 3, 4)]
        except ValueError:
            raise MeasureError(f"unreadable probe line: {line.strip()!r}") from None
        if step != int(step) or not all(np.isfinite(values)):
            raise MeasureError(f"unreadable probe line: {line.strip()!r}")
        probes.append(Probe(int(step), *values))
    if not probes:
        raise MeasureError("the trip search printed no probe")
    return probes


def read_start(log_text, step):
    """Node voltages of the operating point printed after the start line of `step`.

    Branch currents and the simulator's device-internal nodes (n. and l.) are left out.
    """
    lines = [line.strip() for line in log_text.splitlines()]
    marks = [index for index, line in enumerate(lines) if START.match(line)]
    if len(marks) != 1:
        raise MeasureError(f"the trip search printed {len(marks)} start lines, expected one")
    first = marks[0]
    try:
        printed = float(START.match(lines[first]).group(1))
    except ValueError:
        printed = None
    if printed != step:
        raise MeasureError(f"the start operating point is at step {lines[first].split()[1]}, not {step}")
    voltages = {}
    for line in lines[first + 1:]:
        match = VALUE.match(line)
        if not match:
            continue
        name, text = match.groups()
        if "#" in name or name.startswith(("n.", "l.")):
            continue
        try:
            value = float(text)
        except ValueError:
            raise MeasureError(f"unreadable node voltage: {line!r}") from None
        if not np.isfinite(value):
            raise MeasureError(f"unreadable node voltage: {line!r}")
        voltages[name] = value
    if not voltages:
        raise MeasureError("the start operating point printed no node voltage")
    return voltages


def trip_step(probes):
    """Lowest step that reads zero (threshold at or above vref), its neighbour below read one.

    Every probe that reads one must lie below every probe that reads zero, and both steps
    next to the trip must have been probed inside the DAC's range.
    """
    if not probes:
        raise MeasureError("no probes")
    ones = sorted({probe.step for probe in probes if probe.decision > 0})
    zeros = sorted({probe.step for probe in probes if probe.decision <= 0})
    if ones and zeros and ones[-1] >= zeros[0]:
        raise MeasureError(f"step {ones[-1]} reads one above step {zeros[0]}, which reads zero")
    if not zeros:
        raise MeasureError(f"no step reads zero up to {ones[-1]}: the trip lies above the DAC range")
    if not ones:
        raise MeasureError(f"no step reads one down to {zeros[0]}: the trip lies below the DAC range")
    trip = zeros[0]
    if ones[-1] != trip - 1:
        raise MeasureError(f"steps {ones[-1]} and {trip} leave the trip unresolved")
    return trip


def bracket_steps(trip):
    """The steps two below and two above the trip step."""
    below, above = trip - 2, trip + 2
    if below < -RAIL or above > RAIL:
        raise MeasureError(f"trip step {trip} leaves no code two steps away on both sides inside the DAC range")
    return below, above


def filled_after(t, clock, vdd, edges):
    """Time of the `edges`-th rising edge of the sampler clock, from which the deserialiser holds only sampled bits."""
    found = crossings(t, clock, vdd / 2, "rising", hysteresis=0.1 * vdd)
    if found.size < edges:
        raise MeasureError(f"the sampler clock rose {found.size} times, {edges} are needed to fill the deserialiser")
    return float(found[edges - 1])


def count_words(t, clock4, outputs, vdd, t_start, t_stop, delay):
    """Ones among the deserialiser outputs, read `delay` after each rx_clk4 rising edge in [t_start, t_stop]."""
    if not t_start < t_stop:
        raise MeasureError("the word window is empty")
    words = sample_at_edges(t, clock4, outputs, vdd, delay=delay, t_start=t_start, t_stop=t_stop)
    return Words(int(words.sum()), int(words.size), int(words.shape[0]))


def last_flip(t, decision, t_from):
    """Time of the last sign change of a decision after t_from, or None when it keeps its sign."""
    t = np.asarray(t, dtype=float)
    decision = np.asarray(decision, dtype=float)
    if t.shape != decision.shape or t.size < 2 or not np.all(np.isfinite(decision)):
        raise MeasureError("the decision trace is garbled")
    later = t >= t_from
    if np.count_nonzero(later) < 2:
        raise MeasureError("the decision trace ends before the code step")
    found = crossings(t[later], decision[later], 0.0, "both")
    return float(found[-1]) if found.size else None


def opposite_bits(below, above, least_words):
    """1 when every bit reads one at the lower code and zero at the upper, over enough words."""
    if below.count < least_words or above.count < least_words:
        return 0
    return int(below.ones == below.bits and above.ones == 0)

"""A made-up lane run with known timing: the waveforms that bench/lane.sp writes into lane.txt."""

from typing import NamedTuple

import numpy as np

import lane
from measure import lane as lane_measure
from measure import Waves

UI = lane.UI
STEP = 1e-12
VDD = 1.2
LAUNCH0 = 7.7e-9
FLIGHT = 390e-12      # launch to the far pad
ARRIVAL = 820e-12     # launch to the receiver output
EDGE = 40e-12
DECISION = 40e-12
SKEW = 20e-12         # rising output edges this much early and falling ones late
EVEN_LATE = 0.1 * UI  # even decisions after the middle of their bit
ODD_LATE = -0.05 * UI
LOAD_AFTER = 700e-12  # clk4 rises this long after a clke edge
CURRENT = 1e-3


class Lane(NamedTuple):
    waves: Waves
    driver: dict
    sent: np.ndarray
    sources: np.ndarray   # sent bit that each received bit was decided from
    window: tuple         # first sent bit compared and the count, by construction


def ramps(t, start_level, times, levels, edge):
    v = np.full_like(t, start_level)
    previous = start_level
    for time, level in zip(times, levels):
        v += (level - previous) * np.clip((t - time) / edge + 0.5, 0.0, 1.0)
        previous = level
    return v


def nrz(t, bits, start, low, high, edge, rise_shift=0.0, fall_shift=0.0, late=None):
    """Bit k of bits spans start + k UI, each change centred on its boundary."""
    times, levels = [], []
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            shift = rise_shift if bits[index] else fall_shift
            if late is not None and index in late:
                shift += late[index]
            times.append(start + index * UI + shift)
            levels.append(high if bits[index] else low)
    return ramps(t, high if bits[0] else low, times, levels, edge)


def clock(t, first_rise, period, edge=30e-12):
    times, levels = [], []
    rise = first_rise
    while rise < t[-1] + period:
        times += [rise, rise + period / 2]
        levels += [VDD, 0.0]
        rise += period
    start = first_rise - period
    while start > t[0] - period:
        times = [start, start + period / 2] + times
        levels = [VDD, 0.0] + levels
        start -= period
    return ramps(t, 0.0, times, levels, edge)


def isolated_bits(sent, first, count, number):
    """The first number of bits inside the window that differ from both their neighbours, no
    two of them closer than three bits."""
    chosen = []
    for k in range(first + 2, first + count - 2):
        if sent[k - 1] == sent[k + 1] != sent[k] and (not chosen or k - chosen[-1] >= 3):
            chosen.append(k)
    return chosen[:number]


def build(dropped=0, slip=0, late=None, compared=lane_measure.COMPARED, load_after=LOAD_AFTER, hold=0.0):
    """A lane whose output loses `dropped` isolated bits, whose words slip by `slip` bits, and
    whose output edges in `late` (boundary index: extra delay) come late. clk4 rises load_after
    past a clke edge, and a word takes the shift on the last clke edge at least hold before it."""
    driver = {"launch0": LAUNCH0, "r_out": 40.0, "edge_20_80": 30e-12}
    stop = lane.lane_stop(driver)
    sent = lane.lane_bits(stop)
    t = np.arange(0.0, stop, STEP)

    # clocks, even decisions EVEN_LATE past the middle of even bits at the output
    bit0 = LAUNCH0 + ARRIVAL
    even_first = bit0 + 0.5 * UI + EVEN_LATE - DECISION
    while even_first - 2 * UI > 0:
        even_first -= 2 * UI
    even_edges = np.arange(even_first, stop, 2 * UI)
    odd_edges = even_edges + UI + (ODD_LATE - EVEN_LATE)
    clke = clock(t, even_first, 2 * UI)
    clko = clock(t, odd_edges[0], 2 * UI)
    load_first = even_edges[even_edges > lane.deck.CLOCK_START][0] + load_after
    loads = np.arange(load_first, stop, 8 * UI)
    loads = loads[loads + lane_measure.WORD_READ <= t[-1]]
    clk4 = clock(t, load_first, 8 * UI)

    out = sent.copy()
    skew = {"rise_shift": -SKEW, "fall_shift": SKEW}

    # which sent bit each edge decides, from where its decision falls at the output
    def decided_index(edge):
        return int(np.floor((edge + DECISION - bit0) / UI))

    # The newest pair of a word was shifted on the last even edge before its load, and decided on
    # the even edge before that and the odd edge between.
    pairs = []
    for load in loads:
        last = int(np.searchsorted(even_edges, load - hold)) - 1
        if last - 4 < 0:
            pairs.append(None)
            continue
        pairs.append([(even_edges[index], odd_edges[index]) for index in range(last - 4, last)])
    sources = []
    for word in pairs:
        if word is None:
            sources += [-1] * 8
            continue
        for even, odd in word:
            sources += [decided_index(even), decided_index(odd)]
    sources = np.array(sources)

    # the compared bits, and the isolated bits lost among them
    first = int(sources[-compared])
    lost = isolated_bits(sent, first, compared, dropped)
    for index in lost:
        out[index] = out[index - 1]
    data = nrz(t, out, bit0, -0.25, 0.25, EDGE, late=late, **skew)

    decided = (np.interp(even_edges + DECISION, t, data) > 0, np.interp(odd_edges + DECISION, t, data) > 0)
    bits = []
    for word in pairs:
        if word is None:
            bits += [0] * 8
            continue
        for even, odd in word:
            index = int(np.searchsorted(even_edges, even))
            bits += [int(decided[0][index]), int(decided[1][index])]
    bits = np.array(bits)
    if slip > 0:
        bits = np.concatenate((bits[slip:], np.zeros(slip, dtype=int)))
    elif slip < 0:
        bits = np.concatenate((np.zeros(-slip, dtype=int), bits[:slip]))

    # deserialiser outputs, changing 100 ps after each load and read 1.5 ns after it
    vectors = {}
    words = bits.reshape(-1, 8)
    for side, column in (("e", 0), ("o", 1)):
        for bit in range(4):
            levels = words[:, 2 * bit + column] * VDD
            vectors[f"v(qv_{side}{bit})"] = ramps(t, 0.0, loads + 100e-12, levels, 30e-12)

    vectors["v(dq_far)"] = nrz(t, sent, LAUNCH0 + FLIGHT, 0.0, VDD, 30e-12)
    vectors["v(xrxv.rxp)"] = 0.6 + data
    vectors["v(xrxv.rxn)"] = 0.6 - data
    vectors["v(clke)"] = clke
    vectors["v(clko)"] = clko
    vectors["v(clk4)"] = clk4
    vddr = np.full_like(t, 0.97)
    vddr[np.abs(t - 40e-9) < 50e-12] -= 5e-3
    vectors["v(vddr)"] = vddr
    vref = np.full_like(t, 0.6)
    vref[np.abs(t - 45e-9) < 50e-12] += 2e-3
    vectors["v(vref)"] = vref
    vectors["v(xreg.pg)"] = np.full_like(t, 0.5)
    for source in ("vtxd", "vtxs", "vrxd", "vrxs", "vreg"):
        vectors[f"i({source})"] = np.full_like(t, -CURRENT)
    return Lane(Waves(t, vectors), driver, sent, sources, (first, compared))

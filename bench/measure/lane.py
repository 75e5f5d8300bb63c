"""Figures of one transistor lane run from its waveforms: bit errors against the designed
latency, the receiver output's crossings, eyes, sampling instants, energy and supplies."""

import functools
from typing import NamedTuple

import numpy as np

from lane_deck import CLOCK_START, UI
from measure import (Figures, MeasureError, align, arrival, bit_errors, boundary_crossings,
                     checked_trace, crossings, decodable_eye, designed_bits, energy_per_bit,
                     eye_height, eye_width, interleave_words, mean_phase, phase_offset,
                     sample_at_edges, sampling_edges, word_decision_edges)
from measure.receiver import duty_cycle_error, edge_delays
from measure.timing import edges_between

VREF = 0.6
COMPARED = 127

# A word is read this long after its clk4 edge, and the eyes run this far past the window
WORD_READ = 1.5e-9
RX_WINDOW = 1e-9

# The bits reach the sampler input about 0.5 ns after they leave the pad at tt. Their arrival is
# searched up to 4 ns, which leaves room at every corner and is far below the pattern's period.
ARRIVAL_LONGEST = 4e-9
DECODE_STEP = 1e-12

# rx_deser4's shift clock passes two more inverters than its load clock, so a word whose clk4
# edge comes less than LOAD_HOLD after a clke edge may be loaded before that edge's shift. There
# the clock crossings alone do not fix the word's framing, and the bits decide between the two.
LOAD_HOLD = 200e-12


def sampling_times(t, clock, vdd, t_start, t_stop):
    return edges_between(t, clock, vdd / 2, "rising", 0.1 * vdd, t_start, t_stop)


def sampling_offset(clock_edges, decision, centre):
    """Mean decision instant from the eye centre (UI, later is positive)."""
    if len(clock_edges) == 0:
        raise MeasureError("no sampler clock edge over the compared bits")
    return phase_offset(mean_phase(np.asarray(clock_edges) + decision, UI), centre, UI)


def worst_deviation(t, v, reference, t_start, t_stop):
    """Largest |v - reference| over [t_start, t_stop], with the sign of that deviation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if not np.any(inside):
        raise MeasureError(f"no point between {t_start:.4g} and {t_stop:.4g} s")
    deviation = v[inside] - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def receiver_duty_cycle(t, pad, out, vdd, t_start, t_stop, longest=2 * UI):
    """Mean delay of rising far-pad edges to the receiver output, less that of falling ones (s).

    The pad edges are those crossing vref between t_start and t_stop, each paired with the next
    output crossing of zero in the same sense, which must come within longest. Pad edges of one
    sense are at least 2 UI apart, so a longer delay could be paired wrongly.
    """
    try:
        rising, falling = edge_delays(t, pad, out, VREF, 0.0, 0.1 * vdd, 0.1 * vdd, longest,
                                      window=(t_start, t_stop))
        return duty_cycle_error(rising, falling)
    except ValueError as error:
        raise MeasureError(str(error)) from None


class Received(NamedTuple):
    bits: np.ndarray
    edges: np.ndarray      # s, the sampler clock edge that decided each bit, NaN before the compared words
    held: np.ndarray       # the same where each word is loaded ahead of a shift less than LOAD_HOLD before it
    load_after: float      # s, least time from a clke edge to a compared word's clk4 edge


def received_bits(waves, vdd):
    """Serial bits at the victim's deserialisers, one word pair read after each clk4 edge, with
    the sampler clock edge that decided each of the compared bits."""
    t = waves.time
    clk4 = waves.vector("v(clk4)")
    outputs = [waves.vector(f"v(qv_{side}{bit})") for side in "eo" for bit in (3, 2, 1, 0)]
    words = sample_at_edges(t, clk4, outputs, vdd, delay=WORD_READ, t_start=CLOCK_START)
    loads = sampling_edges(t, clk4, vdd, delay=WORD_READ, t_start=CLOCK_START)
    bits = interleave_words(words[:, :4], words[:, 4:], first="even", oldest="q0")

    compared_words = -(-COMPARED // 8)
    even = crossings(t, waves.vector("v(clke)"), vdd / 2, "rising", hysteresis=0.1 * vdd)
    odd = crossings(t, waves.vector("v(clko)"), vdd / 2, "rising", hysteresis=0.1 * vdd)
    edges = np.full((len(loads), 8), np.nan)
    held = edges.copy()
    edges[-compared_words:] = word_decision_edges(even, odd, loads[-compared_words:])
    held[-compared_words:] = word_decision_edges(even, odd, loads[-compared_words:], hold=LOAD_HOLD)
    after = [load - even[even < load][-1] for load in loads[-compared_words:] if np.any(even < load)]
    if not after:
        raise MeasureError("no clke edge before the compared words")
    return Received(bits, edges.reshape(-1), held.reshape(-1), float(min(after)))


def lane_figures(waves, driver, sent, vdd, decision):
    """Bit errors, crossings, eyes, sampling instants, energy and supplies of one lane run.

    decision is the sampler's decision instant after its clock crossing (s). Each figure is
    measured on its own. One that can't be measured is left out, with its reason in the
    returned figures' failures.
    """
    t = waves.time
    launch0 = driver["launch0"]
    figures = Figures()

    @functools.cache
    def output():
        try:
            return checked_trace(t, waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)"))[1]
        except MeasureError as error:
            raise MeasureError(f"receiver output rxp - rxn: {error}") from None

    @functools.cache
    def received():
        bits = received_bits(waves, vdd)
        if bits.bits.size < COMPARED:
            raise MeasureError(f"{bits.bits.size} bits received, {COMPARED} are compared")
        return bits

    @functools.cache
    def found():
        return align(received().bits[-COMPARED:], sent, min_overlap=COMPARED)

    # The found lag places the compared bits in time, so figures that only need the window
    # do not hang on the designed one.
    @functools.cache
    def window():
        t0 = launch0 - found().lag * UI
        t1 = t0 + COMPARED * UI
        if t0 < launch0 or t1 + RX_WINDOW > t[-1]:
            raise MeasureError(f"compared bits at {t0:.4g} to {t1:.4g} s lie outside the run")
        return t0, t1

    @functools.cache
    def arrived():
        return arrival(t, output(), sent, launch0, UI, -found().lag, COMPARED, ARRIVAL_LONGEST)

    # The lane is designed to decide each bit on the sampler edge that falls inside that bit's
    # span at the sampler input, so the designed lag follows from the measured arrival, the
    # sampling instants and the deserialisers' fixed order, at this corner and strobe code.
    @functools.cache
    def designed():
        lags = []
        for edges in (received().edges, received().held):
            instants = edges[-COMPARED:] + decision
            lags.append(-int(designed_bits(instants, launch0, arrived().delay, UI)[0]))
        if lags[0] == lags[1]:
            return lags[0]
        compared = received().bits[-COMPARED:]
        lag = min(lags, key=lambda candidate: bit_errors(compared, sent, candidate)[0])
        figures.note(f"prbs_designed_lag: clk4 rises {received().load_after * 1e12:.0f} ps after a clke "
                     f"edge, so the word may be loaded before or after that edge's shift; of the "
                     f"designed lags {lags[0]} and {lags[1]} the bits fit {lag} better")
        return lag

    # error count at the designed lag, first
    with figures.group("prbs_errors", "bits_compared"):
        errors, compared = bit_errors(received().bits[-COMPARED:], sent, designed())
        figures["prbs_errors"] = errors
        figures["bits_compared"] = compared
    with figures.group("prbs_lag", "prbs_lag_errors"):
        figures["prbs_lag"] = found().lag
        figures["prbs_lag_errors"] = found().errors
    with figures.group("prbs_designed_lag", "rx_arrival_ps"):
        figures["rx_arrival_ps"] = arrived().delay * 1e12
        figures["prbs_designed_lag"] = designed()

    # receiver output's crossings against the transitions sent
    boundaries = None
    with figures.group("rx_crossings", "sent_transitions", "rx_crossing_faults"):
        boundaries = boundary_crossings(t, output(), sent, -found().lag, COMPARED, launch0,
                                        arrived().delay, UI)
        figures["rx_crossings"] = int(boundaries.crossings.sum())
        figures["sent_transitions"] = int(boundaries.transitions.sum())
        figures["rx_crossing_faults"] = boundaries.faults

    # Where a boundary lacks its crossing or has one too many, the span between crossings no
    # longer stands for an eye, because a dropped isolated bit leaves a wide gap that no phase
    # decodes. The eye is then the widest span of phases that decide every compared bit, 0 when
    # none does, so the figure is not printed as if open and stays judged against its row.
    eye = None
    with figures.group("eye_width_ui"):
        if boundaries is None:
            raise MeasureError("the receiver output's crossings could not be checked: "
                               + figures.failures["rx_crossings"])
        t0, t1 = window()
        if boundaries.faults == 0:
            eye = eye_width(t, output(), UI, 0.0, t0, t1 + RX_WINDOW)
        else:
            eye = decodable_eye(t, output(), sent, -found().lag, COMPARED, launch0, arrived().delay, UI,
                                DECODE_STEP)
            figures.note(f"eye_width_ui: {boundaries.faults} of {boundaries.crossings.size} boundaries at "
                         f"the receiver output differ from the bits sent ({figures['rx_crossings']} "
                         f"crossings, {figures['sent_transitions']} transitions), so the eye is the span "
                         f"of phases that decide every compared bit, {eye.width / UI:.3f} UI")
        figures["eye_width_ui"] = eye.width / UI
    for side, clock in (("even", "clke"), ("odd", "clko")):
        with figures.group(f"sampling_{side}_ui"):
            if eye is None:
                raise MeasureError("no eye: " + figures.failures["eye_width_ui"])
            if eye.width == 0:
                raise MeasureError("no phase decides every compared bit, so the eye has no centre")
            t0, t1 = window()
            instants = sampling_times(t, waves.vector(f"v({clock})"), vdd, t0, t1 + RX_WINDOW)
            figures[f"sampling_{side}_ui"] = sampling_offset(instants, decision, eye.centre)

    pad = waves.vector("v(dq_far)")
    with figures.group("rx_duty_cycle_error_ps"):
        figures["rx_duty_cycle_error_ps"] = receiver_duty_cycle(t, pad, output(), vdd, *window()) * 1e12

    with figures.group("pad_eye_height_mv", "pad_eye_width_ui"):
        t0, t1 = window()
        pad_eye = eye_width(t, pad, UI, vdd / 2, t0, t1)
        figures["pad_eye_width_ui"] = pad_eye.width / UI
        height = eye_height(t, pad, UI, pad_eye.centre, vdd / 2, 0.05 * UI, t0, t1)
        figures["pad_eye_height_mv"] = height.height * 1e3

    sources = ("vtxd", "vtxs", "vrxd", "vrxs", "vreg")
    with figures.group("energy_pj_per_bit", *[f"energy_{source}_pj" for source in sources]):
        supplies = {source: (vdd, waves.vector(f"i({source})")) for source in sources}
        energy = energy_per_bit(t, supplies, *window(), COMPARED, current_sign=-1)
        figures["energy_pj_per_bit"] = energy.total
        for source, value in energy.supplies.items():
            figures[f"energy_{source}_pj"] = value

    def inside():
        t0, t1 = window()
        span = (t > t0) & (t < t1)
        if not np.any(span):
            raise MeasureError(f"no point between {t0:.4g} and {t1:.4g} s")
        return span

    with figures.group("vddr_v", "vddr_droop_mv", "vddr_deviation_mv"):
        vddr = waves.vector("v(vddr)")
        mean = float(np.mean(vddr[inside()]))
        figures["vddr_v"] = mean
        figures["vddr_droop_mv"] = (mean - float(np.min(vddr[inside()]))) * 1e3
        figures["vddr_deviation_mv"] = worst_deviation(t, vddr, mean, *window()) * 1e3
    with figures.group("vref_deviation_mv"):
        figures["vref_deviation_mv"] = worst_deviation(t, waves.vector("v(vref)"), VREF, *window()) * 1e3
    with figures.group("pass_gate_v"):
        figures["pass_gate_v"] = float(np.mean(waves.vector("v(xreg.pg)")[inside()]))
    return figures

#!/usr/bin/env python3
"""Model and lane benches: the corner's characterisation, then the logic on the byte model (model)
or the transistor lane at the codes the logic found on a model copy of the lane bit (lane)."""

import argparse
import functools
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import lane_deck as deck  # noqa: E402
import model_bench  # noqa: E402
from characterise import Characterisation  # noqa: E402
from model_bench import cpu_seconds  # noqa: E402
import spice_run  # noqa: E402
from logic_build import BuildError, built_binary  # noqa: E402
from measure import (Figures, MeasureError, align, arrival, bit_errors, boundary_crossings,  # noqa: E402
                     checked_trace, crossings, decodable_eye, designed_bits, energy_per_bit,
                     eye_height, eye_width, interleave_words, mean_phase, phase_offset, prbs7,
                     read_wrdata, sample_at_edges, sampling_edges, word_decision_edges)
from model.budget import link_budget  # noqa: E402
from model.params import ParameterError, read_parameters  # noqa: E402
from rx_measure import duty_cycle_error, edge_delays  # noqa: E402

UI = deck.UI
VREF = 0.6
COMPARED = 127

# Deck span. The compared bits are the last 127 that reach the deserialisers, so the run
# ends once the last of them is read from its word. WORD_TAIL covers a bit's way from the pad
# into a word (1.1 to 1.6 ns at tt), the wait for clk4 (up to 4 ns) and the read, so at least
# SETTLE_UI bits run through the pad ahead of the compared ones. The eye, the sampling
# instants and VDDR came out the same within 0.002 UI and 1 mV at tt whether the window
# started 0 or 40 UI after the first bit.
SETTLE_UI = 4
WORD_TAIL = 7.5e-9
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

# The lane's victim is the model's pin 3, its neighbours pins 2 and 4, and the five bits with the
# victim's pattern the other five.
NEIGHBOUR_PINS = (2, 4)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# VDDR loop start

def regulator_start(corner):
    """Operating point of the VDDR loop with the byte's nine first stages.

    Without these values as node sets, ngspice finds no operating point for the whole lane.
    """
    vdd = corner.vdd
    offset = " ".join(deck.offset_levels(deck.MID_CODE))
    lines = ["* lane: VDDR loop start", *deck.corner_include(corner),
             ".options rshunt=1e12",
             f"vdd vdd_reg 0 {vdd}", f"vref vref 0 {VREF}", "ibias vdd_reg ibias 10u",
             f"vhigh code_high 0 {vdd}", "vlow code_low 0 0", "vcal_off cal_off 0 0",
             "xreg vref ibias vddr nbias pbias vdd_reg vdd_reg 0 rx_vddr"]
    for index in range(9):
        lines.append(f"xfirst{index} 0 vref cal_off {offset} nbias pbias vddr rxp{index} rxn{index} "
                     f"vdd_reg 0 rx_afe")
    lines += [".control", "op", "print all", ".endc", ".end"]
    path = corner.folder / "regulator.sp"
    path.write_text("\n".join(lines) + "\n")
    spice_run.run(path, corner.folder)
    start = {}
    for line in (corner.folder / "regulator.log").read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0]:
            name = parts[0].lower()
            if name in ("vddr", "nbias", "pbias", "ibias") or name.startswith("xreg."):
                start[name] = float(parts[2])
    if "vddr" not in start:
        raise spice_run.SimulationError("the VDDR loop start printed no vddr")
    return start


# The lane

def lane_bits(stop):
    """PRBS7 serial bits in whole frames from the first frame to past the end of the run."""
    frames = int(np.ceil((stop - deck.CLOCK_START) / deck.FRAME)) + 1
    return np.resize(prbs7(127), frames * 8)


def write_lane(corner, name, driver, start, bits, stop, strobe_code, offset_codes, fixed=deck.LANE_DECK):
    """The include files of bench/lane.sp and a run deck NAME.sp that takes it (or fixed) whole."""
    folder = corner.folder
    files = {
        "lane_corner.inc": deck.corner_include(corner),
        "lane_stimulus.inc": deck.stimulus_include(list(bits), driver, stop, corner.vdd),
        "lane_codes.inc": deck.codes_include(strobe_code, offset_codes),
        "lane_start.inc": deck.start_include(start),
    }
    for file, lines in files.items():
        (folder / file).write_text("\n".join(lines) + "\n")
    title = (f"* lane at {corner.name}, strobe code {strobe_code}, offset codes {offset_codes.victim} "
             f"(victim), {offset_codes.neighbours} (neighbours), {offset_codes.others} (other bits)")
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck.run_deck(title, fixed)) + "\n")
    return path


def lane_stop(driver):
    return driver["launch0"] + (SETTLE_UI + COMPARED) * UI + WORD_TAIL


def check_node_names(log):
    """Fails a run whose netlist came out with a parameter reference as a node name."""
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and "{" in words[0]:
            raise spice_run.SimulationError(f"{log.name}: node {words[0]} in the operating point, "
                                            "a parameter name was read as a node")


def sampling_times(t, clock, vdd, t_start, t_stop):
    edges = crossings(t, clock, vdd / 2, "rising", hysteresis=0.1 * vdd)
    return edges[(edges >= t_start) & (edges <= t_stop)]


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
    words = sample_at_edges(t, clk4, outputs, vdd, delay=WORD_READ, t_start=deck.CLOCK_START)
    loads = sampling_edges(t, clk4, vdd, delay=WORD_READ, t_start=deck.CLOCK_START)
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


def run_lane(corner, strobe_code, offset_codes, decision, driver, start=None, fixed=deck.LANE_DECK):
    """The whole lane at a strobe delay code and the DQ receivers' offset codes.

    offset_codes is a lane_deck.OffsetCodes. decision is the sampler's decision instant after
    its clock crossing (s). driver holds the DQ driver's figures from the characterisation's
    transmitter part. The VDDR loop start is found here unless given. fixed is the committed deck, bench/lane.sp or one that includes the same files.
    Returns the lane's figures in print order.
    """
    if start is None:
        start = regulator_start(corner)

    stop = lane_stop(driver)
    sent = lane_bits(stop)
    path = write_lane(corner, "lane", driver, start, sent, stop, strobe_code, offset_codes, fixed)
    started = time.process_time()
    cpu = spice_run.run(path, corner.folder, outputs=["lane.txt"])
    check_node_names(corner.folder / "lane.log")
    figures = lane_figures(read_wrdata(corner.folder / "lane.txt"), driver, sent, corner.vdd, decision)
    figures["deck_cpu_s"] = cpu + time.process_time() - started
    return figures


# The trained codes

def group_code(codes, pins, label):
    """One offset code for lane receivers that stand for several model pins.

    The pins see the same pattern and carry no random offset, so the logic normally gives them
    one code. Where it does not, the code most of them got is taken (the lower on a tie).
    """
    chosen = [codes[pin] for pin in pins]
    code = min(set(chosen), key=lambda value: (-chosen.count(value), value))
    if len(set(chosen)) > 1:
        print(f"lane bench: {label} got offset codes {chosen} from the logic, the lane uses {code}",
              file=sys.stderr)
    return code


def lane_codes(training):
    """The lane's offset codes from the codes that the logic found for the eight model pins."""
    others = [pin for pin in range(model_bench.PINS)
              if pin != training.pin and pin not in NEIGHBOUR_PINS]
    return deck.OffsetCodes(victim=training.offset_code,
                            neighbours=group_code(training.offset_codes, NEIGHBOUR_PINS, "the neighbours"),
                            others=group_code(training.offset_codes, others, "the five other bits"))


def budget_figures(parameters, offset_code):
    """The numpy link budget at the corner, with the victim's threshold at its trained code."""
    threshold_error = abs(parameters["rx_threshold"][offset_code] - parameters["vref"])
    terms = link_budget(parameters, threshold_error)
    return {"budget_eye_width_ui": terms["eye_width_ui"], "budget_eye_height_mv": terms["eye_height_mv"]}


# The lane bench after the characterisation

def lane_bench(corner, binary, parameters, driver):
    before = cpu_seconds()
    training = model_bench.train_lane_bit(parameters, Path(corner.folder) / "lane_training", binary)
    codes = lane_codes(training)
    emit("strobe_code", training.strobe_code)
    emit("offset_code", codes.victim)
    emit("neighbour_offset_code", codes.neighbours)
    emit("other_offset_code", codes.others)
    emit("model_train_cycles", training.train_cycles)
    emit("training_cpu_s", cpu_seconds() - before)

    values = read_parameters(parameters)
    budget = budget_figures(values, codes.victim)

    emit("driver_r_out_ohm", driver["r_out"])
    emit("driver_edge_20_80_ps", driver["edge_20_80"] * 1e12)
    emit("driver_launch0_ps", driver["launch0"] * 1e12)

    before = cpu_seconds()
    start = regulator_start(corner)
    emit("vddr_start_v", start["vddr"])
    emit("vddr_start_cpu_s", cpu_seconds() - before)

    figures = run_lane(corner, training.strobe_code, codes, values["sampler_decision"], driver, start)

    # model and budget beside the transistors
    figures["model_eye_width_ui"] = training.eye_width_ui
    with figures.group("model_error_pct"):
        width = figures["eye_width_ui"]
        if width == 0:
            raise MeasureError("the transistor lane has no eye to set the model against")
        figures["model_error_pct"] = abs(training.eye_width_ui - width) / width * 100
    figures["model_sampling_even_ui"] = training.sampling_even_ui
    figures["model_sampling_odd_ui"] = training.sampling_odd_ui
    for side in ("even", "odd"):
        with figures.group(f"sampling_{side}_error_ui"):
            figures[f"sampling_{side}_error_ui"] = (figures[f"sampling_{side}_ui"]
                                                    - getattr(training, f"sampling_{side}_ui"))
    for name, value in budget.items():
        figures[name] = value
    report_figures(figures)
    return figures


def report_figures(figures):
    """Prints the figures, and the notes on them on stderr."""
    for name, value in figures.items():
        emit(name, value)
    for text in figures.notes:
        print(f"lane bench: {text}", file=sys.stderr)


def unmeasured(figures):
    """Fails a bench once its figures are printed if any of them could not be measured."""
    if figures.failures:
        reasons = "; ".join(f"{name} ({reason})" for name, reason in figures.failures.items())
        raise MeasureError(f"figures not measured: {reasons}")


def characterisation(corner):
    """The corner's characterisation in this bench's own run folder; returns the parameter file,
    the DQ driver's figures from its transmitter part and the CPU it took."""
    before = cpu_seconds()
    driver = Characterisation(corner, emit).run().driver
    parameters = Path(corner.folder) / "model_params.txt"
    try:
        read_parameters(parameters)
    except ParameterError as error:
        raise model_bench.ModelBenchError(str(error)) from None
    return parameters, driver, cpu_seconds() - before


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("model", "lane"), default="lane",
                        help="logic on the model (model) or the transistor lane at the trained codes (lane)")
    args = parser.parse_args(argv)
    corner = spice_run.Corner()
    binary = built_binary()

    started = cpu_seconds()
    parameters, driver, char_cpu = characterisation(corner)
    emit("char_cpu_s", char_cpu)
    if args.bench == "model":
        model_bench.model_bench(binary, Path(corner.folder), parameters, emit)
        emit("model_cpu_s", cpu_seconds() - started)
    else:
        figures = lane_bench(corner, binary, parameters, driver)
        emit("lane_cpu_s", cpu_seconds() - started)
        unmeasured(figures)


def run_bench(entry, script):
    """Run a bench's main, and exit non-zero with one line when a simulation or measure fails."""
    try:
        entry()
    except (spice_run.SimulationError, MeasureError, ValueError, model_bench.ModelBenchError,
            BuildError) as error:
        print(f"{Path(script).name} failed: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    run_bench(main, __file__)

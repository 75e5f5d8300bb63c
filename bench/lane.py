#!/usr/bin/env python3
"""Model and lane benches: the corner's characterisation, then the logic on the byte model (model)
or the transistor lane at the codes the logic found on a model copy of the lane bit (lane)."""

import argparse
import sys
import time
from pathlib import Path

import numpy as np

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import char_cache  # noqa: E402
import lane_deck as deck  # noqa: E402
import model_bench  # noqa: E402
from model_bench import cpu_seconds  # noqa: E402
import spice_run  # noqa: E402
from logic_build import BuildError, built_binary  # noqa: E402
from measure import (MeasureError, align, crossings, energy_per_bit, eye_height,  # noqa: E402
                     eye_width, interleave_words, mean_phase, phase_offset, prbs7,
                     read_wrdata, sample_at_edges, transition_times, first_bit_time)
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

# The lane's victim is the model's pin 3, its neighbours pins 2 and 4, and the five bits with the
# victim's pattern the other five.
NEIGHBOUR_PINS = (2, 4)


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Driver edge, output impedance and launch time

def driver_deck(corner, bits, stop):
    lines = deck.transmit_side(corner, "* lane: transmitter characterisation", bits)
    lines += [
        "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb vdd_txd tx_pad vdd_txd 0 dq_tx",
        "xpad tx_pad vdd_pad 0 interposer_pad",
        ".control",
        f"tran 5p {stop:.4e} 0 20p",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata driver.txt v(tx_pad)",
        ".endc",
        ".end",
    ]
    return lines


def impedance_deck(corner):
    """Output resistance at mid-rail, pulling up and pulling down."""
    vdd = corner.vdd
    return ["* lane: driver output resistance", *deck.corner_include(corner),
            f"vdd vdd 0 {vdd}",
            "xup vdd vdd up_pad vdd 0 tx_driver", f"vup up_pad 0 {vdd / 2}",
            "xdown 0 vdd down_pad vdd 0 tx_driver", f"vdown down_pad 0 {vdd / 2}",
            ".control", "op",
            f"let rup = {vdd / 2} / i(vup)",
            f"let rdown = {vdd / 2} / i(vdown)",
            "echo \"r_up = $&rup\"",
            "echo \"r_down = $&rdown\"",
            ".endc", ".end"]


def characterise_driver(corner):
    path = corner.folder / "impedance.sp"
    path.write_text("\n".join(impedance_deck(corner)) + "\n")
    spice_run.run(path, corner.folder)
    values = spice_run.measures((corner.folder / "impedance.log").read_text(), ["r_up", "r_down"])
    r_up, r_down = abs(values["r_up"]), abs(values["r_down"])

    # The first bit leaves about 6 ns after the first frame is taken (8 ns at ss_hot), and
    # the launch time needs 24 bits after the serialiser has settled.
    bits = list(prbs7(8 * 6, seed=0x55))
    start = deck.CLOCK_START + 2 * deck.FRAME
    stop = start + 28 * UI
    path = corner.folder / "driver.sp"
    path.write_text("\n".join(driver_deck(corner, bits, stop)) + "\n")
    spice_run.run(path, corner.folder, outputs=["driver.txt"])
    check_node_names(corner.folder / "driver.log")

    waves = read_wrdata(corner.folder / "driver.txt")
    t, pad = waves.time, waves.vector("v(tx_pad)")
    late = t > start
    rising, falling = transition_times(t[late], pad[late], 0.2 * corner.vdd, 0.8 * corner.vdd, UI)
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("the driver output never switched both ways")
    edges = np.concatenate((rising, falling))

    # launch time of the first bit sent
    launch0, errors = first_bit_time(t, pad, corner.vdd / 2, np.array(bits, dtype=np.uint8), start, UI,
                                     min_overlap=24)
    if errors:
        raise MeasureError(f"serialiser output does not carry the sent bits ({errors} errors)")
    return {"r_out": (r_up + r_down) / 2, "r_up": r_up, "r_down": r_down,
            "edge_20_80": float(np.mean(edges)), "launch0": launch0}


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


def write_lane(corner, name, driver, start, bits, stop, strobe_code, offset_codes, fixed=deck.LANE_DECK,
               numerics=deck.LANE_NUMERICS):
    """The include files of bench/lane.sp and a run deck NAME.sp that takes it (or fixed) whole."""
    folder = corner.folder
    files = {
        "lane_corner.inc": deck.corner_include(corner),
        "lane_stimulus.inc": deck.stimulus_include(list(bits), driver, stop, corner.vdd),
        "lane_codes.inc": deck.codes_include(strobe_code, offset_codes),
        "lane_start.inc": deck.start_include(start),
        "lane_numerics.inc": deck.numerics_include(numerics),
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


def received_bits(waves, vdd):
    """Serial bits at the victim's deserialisers, one word pair read after each clk4 edge."""
    t = waves.time
    words = sample_at_edges(t, waves.vector("v(clk4)"), [waves.vector(f"v(qv_{side}{bit})")
                                                          for side in "eo" for bit in (3, 2, 1, 0)],
                            vdd, delay=WORD_READ, t_start=deck.CLOCK_START)
    return interleave_words(words[:, :4], words[:, 4:], first="even", oldest="q0")


def lane_figures(waves, driver, sent, vdd, decision):
    """Bit errors, eyes, sampling instants, energy and supplies of one lane run.

    decision is the sampler's decision instant after its clock crossing (s).
    """
    t = waves.time
    figures = {}

    # the last 127 bits received against those sent
    received = received_bits(waves, vdd)
    if received.size < COMPARED:
        raise MeasureError(f"{received.size} bits received, {COMPARED} are compared")
    result = align(received[-COMPARED:], sent, min_overlap=COMPARED)
    figures["prbs_errors"] = result.errors
    figures["bits_compared"] = result.compared
    figures["prbs_lag"] = result.lag

    # window of the compared bits at the pads
    t0 = driver["launch0"] - result.lag * UI
    t1 = t0 + COMPARED * UI
    if t0 < driver["launch0"] or t1 + RX_WINDOW > t[-1]:
        raise MeasureError(f"compared bits at {t0:.4g} to {t1:.4g} s lie outside the run")

    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    eye = eye_width(t, data, UI, 0.0, t0, t1 + RX_WINDOW)
    figures["eye_width_ui"] = eye.width / UI
    for side, clock in (("even", "clke"), ("odd", "clko")):
        instants = sampling_times(t, waves.vector(f"v({clock})"), vdd, t0, t1 + RX_WINDOW)
        figures[f"sampling_{side}_ui"] = sampling_offset(instants, decision, eye.centre)

    pad = waves.vector("v(dq_far)")
    figures["rx_duty_cycle_error_ps"] = receiver_duty_cycle(t, pad, data, vdd, t0, t1) * 1e12

    pad_eye = eye_width(t, pad, UI, vdd / 2, t0, t1)
    height = eye_height(t, pad, UI, pad_eye.centre, vdd / 2, 0.05 * UI, t0, t1)
    figures["pad_eye_height_mv"] = height.height * 1e3
    figures["pad_eye_width_ui"] = pad_eye.width / UI

    supplies = {source: (vdd, waves.vector(f"i({source})"))
                for source in ("vtxd", "vtxs", "vrxd", "vrxs", "vreg")}
    energy = energy_per_bit(t, supplies, t0, t1, COMPARED, current_sign=-1)
    figures["energy_pj_per_bit"] = energy.total
    for source, value in energy.supplies.items():
        figures[f"energy_{source}_pj"] = value

    window = (t > t0) & (t < t1)
    vddr = waves.vector("v(vddr)")
    mean = float(np.mean(vddr[window]))
    figures["vddr_v"] = mean
    figures["vddr_droop_mv"] = (mean - float(np.min(vddr[window]))) * 1e3
    figures["vddr_deviation_mv"] = worst_deviation(t, vddr, mean, t0, t1) * 1e3
    figures["vref_deviation_mv"] = worst_deviation(t, waves.vector("v(vref)"), VREF, t0, t1) * 1e3
    figures["pass_gate_v"] = float(np.mean(waves.vector("v(xreg.pg)")[window]))
    return figures


def run_lane(corner, strobe_code, offset_codes, decision, driver=None, start=None, fixed=deck.LANE_DECK):
    """The whole lane at a strobe delay code and the DQ receivers' offset codes.

    offset_codes is a lane_deck.OffsetCodes. decision is the sampler's decision instant after
    its clock crossing (s). The driver and the VDDR loop start are characterised here unless
    given. fixed is the committed deck, bench/lane.sp or one that includes the same files.
    Returns the lane's figures in print order.
    """
    if driver is None:
        driver = characterise_driver(corner)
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

def lane_bench(corner, binary, parameters):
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

    before = cpu_seconds()
    driver = characterise_driver(corner)
    emit("driver_r_out_ohm", driver["r_out"])
    emit("driver_edge_20_80_ps", driver["edge_20_80"] * 1e12)
    emit("driver_cpu_s", cpu_seconds() - before)

    before = cpu_seconds()
    start = regulator_start(corner)
    emit("vddr_start_v", start["vddr"])
    emit("vddr_start_cpu_s", cpu_seconds() - before)

    figures = run_lane(corner, training.strobe_code, codes, values["sampler_decision"], driver, start)
    for name, value in figures.items():
        emit(name, value)

    # model and budget beside the transistors
    width = figures["eye_width_ui"]
    emit("model_eye_width_ui", training.eye_width_ui)
    emit("model_error_pct", abs(training.eye_width_ui - width) / width * 100)
    emit("model_sampling_even_ui", training.sampling_even_ui)
    emit("model_sampling_odd_ui", training.sampling_odd_ui)
    emit("sampling_even_error_ui", figures["sampling_even_ui"] - training.sampling_even_ui)
    emit("sampling_odd_error_ui", figures["sampling_odd_ui"] - training.sampling_odd_ui)
    for name, value in budget.items():
        emit(name, value)


def shared_characterisation(corner):
    """The corner's characterisation, run here or taken from the cache that the model and lane
    benches share."""
    def characterise(folder):
        figures = []

        def report(name, value):
            line = f"{name} = {value:.6g}"
            print(line, flush=True)
            figures.append(line)

        return model_bench.characterise(corner, report), figures

    try:
        key = char_cache.cache_key(corner.header, corner.netlist)
    except char_cache.CacheError as error:
        raise model_bench.ModelBenchError(f"characterisation cache: {error}") from None

    def check_entry(path):
        try:
            read_parameters(path)
        except ParameterError as error:
            raise ValueError(str(error)) from None

    return char_cache.characterise_once(key, corner.folder, characterise, check_entry, cpu_seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--bench", choices=("model", "lane"), default="lane",
                        help="logic on the model (model) or the transistor lane at the trained codes (lane)")
    args = parser.parse_args(argv)
    corner = spice_run.Corner()
    binary = built_binary()

    started = cpu_seconds()
    characterised = shared_characterisation(corner)
    emit("char_cpu_s", characterised.cpu_s)
    emit("char_reused", int(characterised.reused))

    # The bench's CPU counts the characterisation's recorded CPU in place of the time spent
    # here waiting for or reading the cache, so it is the same whether the entry was reused.
    spent_here = cpu_seconds() - started
    parameters = characterised.parameters
    if args.bench == "model":
        model_bench.model_bench(binary, Path(corner.folder), parameters, emit)
        emit("model_cpu_s", cpu_seconds() - spent_here + characterised.cpu_s)
    else:
        lane_bench(corner, binary, parameters)
        emit("lane_cpu_s", cpu_seconds() - spent_here + characterised.cpu_s)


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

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

import lane_deck as deck  # noqa: E402
import model_bench  # noqa: E402
from characterise import Characterisation  # noqa: E402
from model_bench import cpu_seconds  # noqa: E402
import spice_run  # noqa: E402
from logic_build import BuildError, built_binary  # noqa: E402
from measure import MeasureError, prbs7, read_wrdata  # noqa: E402
from measure.lane import COMPARED, VREF, lane_figures  # noqa: E402
from measure.retiming import RETIMING_FIGURES, RetimingNodes, retiming_figures  # noqa: E402
from model.budget import link_budget  # noqa: E402
from model.params import ParameterError, read_parameters  # noqa: E402

UI = deck.UI

# Deck span. The compared bits are the last 127 that reach the deserialisers, so the run
# ends once the last of them is read from its word. WORD_TAIL covers a bit's way from the pad
# into a word (1.1 to 1.6 ns at tt), the wait for clk4 (up to 4 ns) and the read, so at least
# SETTLE_UI bits run through the pad ahead of the compared ones. The eye, the sampling
# instants and VDDR came out the same within 0.002 UI and 1 mV at tt whether the window
# started 0 or 40 UI after the first bit.
SETTLE_UI = 4
WORD_TAIL = 7.5e-9

# The victim's retiming path, timed from about when its first bits reach the samplers
RETIMING_NODES = RetimingNodes.of("xrxv.xretime")
RETIMING_START = 2e-9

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
             "xreg vref vcal ibias vddr nbias pbias vdd_reg vdd_reg 0 rx_vddr"]
    for index in range(9):
        lines.append(f"xfirst{index} 0 vcal cal_off {offset} nbias pbias vddr rxp{index} rxn{index} "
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
            if name in ("vddr", "vcal", "nbias", "pbias", "ibias") or name.startswith("xreg."):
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


def run_lane(corner, strobe_code, offset_codes, decision, driver, start=None, fixed=deck.LANE_DECK):
    """The whole lane at a strobe delay code and the DQ receivers' offset codes.

    offset_codes is a lane_deck.OffsetCodes. decision is the sampler's decision instant after
    its clock crossing (s). driver holds the DQ driver's figures from the characterisation's
    transmitter part. The VDDR loop start is found here unless given. fixed is the committed
    deck, bench/lane.sp or one that includes the same files.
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
    waves = read_wrdata(corner.folder / "lane.txt")
    figures = lane_figures(waves, driver, sent, corner.vdd, decision)
    with figures.group(*RETIMING_FIGURES):
        start = driver["launch0"] + SETTLE_UI * UI + RETIMING_START
        margins = retiming_figures(waves, RETIMING_NODES, corner.vdd, start, waves.time[-1] - 3 * UI, 2 * UI)
        for name, value in margins.items():
            figures[name] = value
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


def characterisation(corner, report=emit):
    """The corner's characterisation in this bench's own run folder, its figures given to report;
    returns the parameter file, the DQ driver's figures from its transmitter part and the CPU it
    took."""
    before = cpu_seconds()
    driver = Characterisation(corner, report).run().driver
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

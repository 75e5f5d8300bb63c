#!/usr/bin/env python3
"""Strobe drift after training: the logic trains on the model at one end of the supply range and
the transistor lane runs at the other, at the highest strobe code that training can choose."""

import copy
import re
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import lane  # noqa: E402
from measure import lane as lane_measure  # noqa: E402
import lane_deck as deck  # noqa: E402
import model_bench  # noqa: E402
import spice_run  # noqa: E402
from measure.drift import (bit_slip, highest_choice, highest_trained,  # noqa: E402
                           read_byte_pass_map, sampling_margin)
from logic_build import built_binary  # noqa: E402
from measure import MeasureError, eye_width, read_wrdata  # noqa: E402
from model.params import read_parameters  # noqa: E402
from model_bench import cpu_seconds  # noqa: E402

UI = lane.UI
DECK = BENCH / "drift.sp"
SUPPLY_ENDS = (1.14, 1.26)
VDD_LINE = re.compile(r"\s*\.param\s+vdd\s*=\s*\S+\s*", re.IGNORECASE)
emit = lane.emit

# Skews of the confirming trainings, from the rule's skew down (UI)
FINE_STEP = 0.01
FINE_STEPS = 10


def other_end(vdd):
    """The supply at the other end of the specification's range."""
    low, high = SUPPLY_ENDS
    if abs(vdd - low) < 1e-6:
        return high
    if abs(vdd - high) < 1e-6:
        return low
    raise ValueError(f"supply {vdd:g} V is at neither end of {low:g} to {high:g} V")


# The corner at either supply

def corner_at(corner, vdd, folder):
    """The corner with its header's vdd parameter set to vdd, working in folder."""
    lines = corner.header.read_text().splitlines()
    found = [index for index, line in enumerate(lines) if VDD_LINE.fullmatch(line)]
    if len(found) != 1:
        raise spice_run.SimulationError(f"{corner.header}: {len(found)} lines set vdd alone, "
                                        "exactly one is needed")
    lines[found[0]] = f".param vdd={vdd:g}"
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text("\n".join(lines) + "\n")

    moved = copy.copy(corner)
    moved.name = f"{corner.process} {corner.temp:g} C {vdd:g} V"
    moved.header = header
    moved.vdd = vdd
    moved.folder = folder
    return moved


@dataclass
class Characterised:
    parameters: Path
    cpu_s: float
    figures: list
    driver: dict


def characterised(corner):
    """The corner's characterisation in its own folder, with its CPU and printed figures.

    Its figures go to char_figures.txt in the corner's folder, since the bench prints two.
    """
    lines = []

    def report(name, value):
        lines.append(f"{name} = {value:.6g}")

    parameters, driver, cpu = lane.characterisation(corner, report)
    (Path(corner.folder) / "char_figures.txt").write_text("".join(f"{line}\n" for line in lines))
    return Characterised(parameters, cpu, lines, driver)


# Highest strobe code

def wrapped_skew(skew):
    """A byte skew (UI) folded into [-0.5, 0.5) and rounded to the millionth the model reads."""
    return round((skew + 0.5) % 1.0 - 0.5, 6)


def skewed_training(binary, folder, parameters, skew):
    """The lane bit's training on the model with the byte skewed by skew (UI, data later)."""
    plusargs = [arg for arg in model_bench.LANE_PLUSARGS if not arg.startswith("+byte_skew_ui=")]
    figures = model_bench.train(binary, Path(folder), parameters, [*plusargs, f"+byte_skew_ui={skew:.6f}"])
    return model_bench.lane_figures(figures)


@dataclass
class StrobeChoice:
    strobe_code: int
    skew: float
    offset_codes: deck.OffsetCodes
    figures: dict


def strobe_choice(binary, folder, parameters, values):
    """The lane bit's codes at the training supply and the highest strobe code training can choose.

    The rule derives the highest code from the pass map and the strobe's delay table. It knows
    each eye edge to half a step only, so the logic on the model confirms it at the sweep's skews
    and in finer steps below the rule's skew, and the highest code that a training chose is taken.
    """
    training = model_bench.train_lane_bit(parameters, folder / "lane_training", binary)
    passes, settings = read_byte_pass_map(folder / "lane_training" / "pass_map.txt")
    if settings["centre"] != training.strobe_code:
        raise MeasureError(f"the pass map's centre {settings['centre']} is not the trained code "
                           f"{training.strobe_code}")
    delays = values["dqs_even"]
    rule_code, rule_skew = highest_choice(passes, delays, settings["eye_start"], settings["eye_codes"], UI)

    skews = sorted({*model_bench.SWEEP_SKEWS, *(wrapped_skew(rule_skew - FINE_STEP * k)
                                                for k in range(FINE_STEPS + 1))})
    trainings = []
    for skew in skews:
        case = skewed_training(binary, folder / "skews" / f"skew_{skew:+.6f}", parameters, skew)
        trainings.append((skew, case.strobe_code, case.sampling_even_ui, case.sampling_odd_ui))
    strobe_code, skew = highest_trained(trainings)
    model_even, model_odd = next((even, odd) for s, _, even, odd in trainings if s == skew)
    with open(folder / "skew_trainings.txt", "w") as table:
        table.write("# byte skew (UI), code chosen, model even and odd sampler from the eye centre (UI)\n")
        for row in trainings:
            table.write("{:+.6f} {:d} {:+.4f} {:+.4f}\n".format(*row))

    offset_codes = lane.lane_codes(training)
    figures = {
        "trained_code": training.strobe_code,
        "trained_eye_start": settings["eye_start"],
        "trained_eye_codes": settings["eye_codes"],
        "rule_code": rule_code,
        "rule_skew_ui": rule_skew,
        "skew_trainings": len(trainings),
        "strobe_code": strobe_code,
        "byte_skew_ui": skew,
        "model_sampling_even_ui": model_even,
        "model_sampling_odd_ui": model_odd,
        "offset_code": offset_codes.victim,
        "neighbour_offset_code": offset_codes.neighbours,
        "other_offset_code": offset_codes.others,
        "training_step_ps": (delays[strobe_code + 1] - delays[strobe_code - 1]) / 2 * 1e12,
    }
    return StrobeChoice(strobe_code, skew, offset_codes, figures)


# The strobe's own clocks

def strobe_include(skew):
    """Bench clocks of the strobe transmitter, moved against the data's by -skew (UI).

    The data's 1 GHz clocks stay on bench/drift.sp's own sources, and a data skew of +s UI is the
    strobe launched s UI earlier.
    """
    period = 2 * UI
    delay = deck.CLOCK_START + deck.PHASE_1G - deck.CLOCK_EDGE / 2 - skew * UI
    while delay - period >= 0:
        delay -= period
    while delay < 0:
        delay += period
    return ([f"* strobe clocks, data skewed by {skew:+.4f} UI against the strobe",
             *deck.clock("ck1gs", "ck1gs", period, delay),
             *deck.clock("ck1gsb", "ck1gsb", period, delay, inverted=True)])


# Margins in the lane

def char_figure(characterisation, name):
    """One figure that a characterisation printed."""
    for line in characterisation.figures:
        key, equals, value = line.partition(" = ")
        if equals and key == name:
            try:
                return float(value)
            except ValueError:
                raise MeasureError(f"characterisation figure {line!r} is not a number") from None
    raise MeasureError(f"the characterisation printed no {name}")


def expected_offsets(training_char, lane_char, model, strobe_changes):
    """Each sampler's expected offset (UI) from the centre of the bit it was trained on.

    The model's offset at the training supply, moved by the change in the strobe's launch
    against the data, in the strobe path from its far pad to the decision instant, and in the
    data receiver's delay, from the two characterisations. It is not folded into one UI.
    """
    def change(name):
        return char_figure(lane_char, name) - char_figure(training_char, name)

    data = (change("rx_delay_rise_ps") + change("rx_delay_fall_ps")) / 2
    return {side: model[side] + (change("dqs_tx_offset_ps") + strobe_changes[side] - data) * 1e-12 / UI
            for side in ("even", "odd")}


def lane_margins(folder, driver, figures, vdd, decision, slips):
    """Each sampler's margin to the nearer eye edge (s) over the lane's compared bits.

    The window, the eye and the decision instants are those of measure.lane.lane_figures. slips holds
    each sampler's whole UIs away from the bit it was trained on.
    """
    waves = read_wrdata(Path(folder) / "lane.txt")
    t = waves.time
    t0 = driver["launch0"] - figures["prbs_lag"] * UI
    t1 = t0 + lane_measure.COMPARED * UI + lane_measure.RX_WINDOW
    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    eye = eye_width(t, data, UI, 0.0, t0, t1)
    if abs(eye.width / UI - figures["eye_width_ui"]) > 1e-9:
        raise MeasureError("the eye measured for the margins differs from the lane's")
    margins = {}
    for side, clock in (("even", "clke"), ("odd", "clko")):
        instants = lane_measure.sampling_times(t, waves.vector(f"v({clock})"), vdd, t0, t1) + decision
        margins[side] = sampling_margin(instants, eye.centre, eye.width, UI, slips[side])
    return margins


def main():
    corner = spice_run.Corner()
    binary = built_binary()
    folder = Path(corner.folder)
    training_vdd = other_end(corner.vdd)
    emit("training_vdd", training_vdd)
    emit("lane_vdd", corner.vdd)

    # both supplies' characterisations, the training's first
    started = cpu_seconds()
    training_char = characterised(corner_at(corner, training_vdd, folder / "training_supply"))
    lane_char = characterised(corner_at(corner, corner.vdd, folder / "lane_supply"))
    emit("char_cpu_s", training_char.cpu_s + lane_char.cpu_s)
    training_params = read_parameters(training_char.parameters)
    lane_params = read_parameters(lane_char.parameters)

    # training at the other supply, and the highest code it can choose there
    choice = strobe_choice(binary, folder, training_char.parameters.resolve(), training_params)
    for name, value in choice.figures.items():
        emit(name, value)
    strobe_code, skew, offset_codes = choice.strobe_code, choice.skew, choice.offset_codes

    # strobe path from the DQS far pad to each decision instant at both supplies
    strobe_changes = {}
    for side in ("even", "odd"):
        at_training = training_params[f"dqs_{side}"][strobe_code]
        at_lane = lane_params[f"dqs_{side}"][strobe_code]
        strobe_changes[side] = (at_lane - at_training) * 1e12
        emit(f"strobe_{side}_training_ps", at_training * 1e12)
        emit(f"strobe_{side}_lane_ps", at_lane * 1e12)
        emit(f"strobe_{side}_change_ps", strobe_changes[side])
    model = {"even": choice.figures["model_sampling_even_ui"], "odd": choice.figures["model_sampling_odd_ui"]}
    expected = expected_offsets(training_char, lane_char, model, strobe_changes)
    for side in ("even", "odd"):
        emit(f"expected_{side}_ui", expected[side])

    # the transistor lane at this supply
    decision = lane_params["sampler_decision"]
    driver = lane_char.driver
    start = lane.regulator_start(corner)
    (folder / "drift_strobe.inc").write_text("\n".join(strobe_include(skew)) + "\n")
    figures = lane.run_lane(corner, strobe_code, offset_codes, decision, driver, start, fixed=DECK)

    # The lane's offsets lie within half a UI of some eye centre, and the expected offsets tell
    # which bit's eye that is, since no PRBS7 comparison sees a whole-bit slip.
    slips = {side: bit_slip(expected[side], figures[f"sampling_{side}_ui"]) for side in ("even", "odd")}
    margins = lane_margins(folder, driver, figures, corner.vdd, decision, slips)

    for name, value in figures.items():
        emit(name, value)
    emit("eye_width_ps", figures["eye_width_ui"] * UI * 1e12)
    for side in ("even", "odd"):
        emit(f"slip_{side}", slips[side])
        emit(f"sampling_{side}_ps", figures[f"sampling_{side}_ui"] * UI * 1e12)
        emit(f"margin_{side}_ui", margins[side] / UI)
        emit(f"margin_{side}_ps", margins[side] * 1e12)
    worst = min(margins.values())
    emit("margin_ui", worst / UI)
    emit("margin_ps", worst * 1e12)
    emit("drift_cpu_s", cpu_seconds() - started)
    lane.unmeasured(figures)


if __name__ == "__main__":
    lane.run_bench(main, __file__)

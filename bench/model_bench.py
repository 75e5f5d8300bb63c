"""Trainings of the byte logic on the byte model, for the model and lane benches (bench/lane.py)."""

import resource
import sys
from dataclasses import dataclass
from pathlib import Path

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(ROOT))

import logic  # noqa: E402
from logic_build import built_binary  # noqa: E402
from model.params import ParameterError, read_parameters  # noqa: E402

UI_PS = 500.0

# Byte skews of the training rows, each with its own bit skews and offsets
SKEW_CASES = {
    "early": ["+byte_skew_ui=-0.3", "+bit_skew_ui=0.1", "+skew_seed=11", "+offset_seed=11",
              "+clk4_phase=0"],
    "aligned": ["+byte_skew_ui=0", "+bit_skew_ui=0.1", "+skew_seed=12", "+offset_seed=12",
                "+clk4_phase=1"],
    "late": ["+byte_skew_ui=0.3", "+bit_skew_ui=0.1", "+skew_seed=13", "+offset_seed=13",
             "+clk4_phase=2"],
}

# Byte skew over one UI (R3), bits aligned, so the figure shows the centring alone
SWEEP_SKEWS = tuple(round(-0.5 + 0.05 * step, 2) for step in range(20))

# Every model line has two neighbours in the complement under +lane_aggressors; pin 3 sits mid-byte
LANE_PIN = 3
PINS = 8
LANE_PLUSARGS = ["+lane_aggressors", "+no_offset", "+byte_skew_ui=0", "+bit_skew_ui=0"]


class ModelBenchError(Exception):
    pass


@dataclass
class Outcome:
    result: str
    cause: str
    cycles: int
    bits: int
    delay_code: int
    centre_distance_ui: float | None


@dataclass
class LaneTraining:
    pin: int
    strobe_code: int
    offset_code: int
    offset_codes: list
    eye_width_ui: float
    sampling_even_ui: float
    sampling_odd_ui: float
    train_cycles: int


def count(figures, name):
    text = figures.get(name)
    if text is None:
        raise ModelBenchError(f"the run printed no {name}")
    if not text.isdigit():
        raise ModelBenchError(f"{name} is not a count: {text!r}")
    return int(text)


def number(figures, name):
    text = figures.get(name)
    if text is None:
        raise ModelBenchError(f"the run printed no {name}")
    try:
        value = float(text)
    except ValueError:
        raise ModelBenchError(f"{name} is not a number: {text!r}") from None
    if value != value or value in (float("inf"), float("-inf")):
        raise ModelBenchError(f"{name} is not a number: {text!r}")
    return value


def outcome(figures):
    """Result of one training from its figures; a training that never ended is an error."""
    result = figures.get("training_result")
    if result not in ("DONE", "FAIL"):
        raise ModelBenchError(f"training ended in {result!r}, not in DONE or FAIL")
    distance = None
    if result == "DONE":
        # The margin falls by exactly the distance from the common-eye centre, since each bit's
        # margin changes by one second per second of strobe delay.
        distance = (number(figures, "common_margin_ps") - number(figures, "centre_margin_ps")) / UI_PS
        if distance < -1e-3:
            raise ModelBenchError("the chosen code has more margin than the common-eye centre")
    return Outcome(result=result, cause=figures.get("training_cause", "?"),
                   cycles=count(figures, "train_cycles"), bits=count(figures, "converged_bits"),
                   delay_code=count(figures, "delay_code"), centre_distance_ui=distance)


def worst_training(outcomes):
    """Most word clocks and fewest trained bits over the skew cases."""
    if not outcomes:
        raise ModelBenchError("no skew case ran")
    return max(o.cycles for o in outcomes), min(o.bits for o in outcomes)


def worst_distance(outcomes):
    """Largest distance from the common-eye centre over the trainings that found one."""
    distances = [o.centre_distance_ui for o in outcomes if o.centre_distance_ui is not None]
    return max(distances) if distances else None


def describe(label, case):
    text = (f"{label}: {case.result}, cause {case.cause}, delay code {case.delay_code}, "
            f"{case.cycles} word clocks, {case.bits} bits trained")
    if case.centre_distance_ui is not None:
        text += f", {case.centre_distance_ui:.3f} UI from the common-eye centre"
    return text


def train(binary, folder, parameters, plusargs):
    """One training on the model; returns its figures."""
    try:
        figures, errors = logic.run_case(binary, folder, ["+training_only", *plusargs],
                                         parameters=parameters)
    except logic.BenchError as error:
        raise ModelBenchError(str(error)) from None
    if errors:
        raise ModelBenchError(f"{' '.join(plusargs)}: {errors} assertion errors, see {folder}/run.log")
    return figures


def lane_figures(figures, pin=LANE_PIN):
    """Codes, eye width and sampling offsets of the lane's model pin from a lane training."""
    case = outcome(figures)
    if case.result != "DONE":
        raise ModelBenchError(f"the lane bit's training ended in FAIL, cause {case.cause}")
    codes = [count(figures, f"offset_code_{p}") for p in range(PINS)]
    for p, code in enumerate(codes):
        if code > 63:
            raise ModelBenchError(f"offset_code_{p} out of range: {code}")
    width = number(figures, f"eye_width_ps_{pin}")
    if not 0.0 < width <= UI_PS:
        raise ModelBenchError(f"eye_width_ps_{pin} out of range: {width}")
    return LaneTraining(pin=pin, strobe_code=case.delay_code, offset_code=codes[pin],
                        offset_codes=codes, eye_width_ui=width / UI_PS,
                        sampling_even_ui=number(figures, f"sampling_even_ui_{pin}"),
                        sampling_odd_ui=number(figures, f"sampling_odd_ui_{pin}"),
                        train_cycles=case.cycles)


def train_lane_bit(parameters, folder, binary=None):
    """Trains the model's copy of the lane bit under the lane's conditions.

    Opposite-phase neighbours, no random offset and no skew, on the corner's parameter file.
    Returns the strobe code and the offset codes that the logic found (pin LANE_PIN's and all
    eight), that pin's eye width at the sampler input and both samplers' offsets from its eye centre
    at that code (UI, later is positive).
    """
    binary = built_binary() if binary is None else binary
    parameters = Path(parameters).resolve()
    try:
        read_parameters(parameters)
    except ParameterError as error:
        raise ModelBenchError(str(error)) from None
    figures = train(binary, Path(folder), parameters, LANE_PLUSARGS)
    return lane_figures(figures)


def cpu_seconds():
    own = resource.getrusage(resource.RUSAGE_SELF)
    children = resource.getrusage(resource.RUSAGE_CHILDREN)
    return own.ru_utime + own.ru_stime + children.ru_utime + children.ru_stime


def characterise(corner, report=None):
    """Runs the corner's characterisation, which writes model_params.txt into the run folder."""
    try:
        import characterise as characterisation
        import spice_run
    except ImportError as error:
        raise ModelBenchError(f"the characterisation cannot be loaded: {error}") from None
    try:
        characterisation.Characterisation(corner, report or characterisation.emit).run()
    except spice_run.SimulationError as error:
        raise ModelBenchError(f"characterisation: {error}") from None
    return Path(corner.folder) / "model_params.txt"


def model_bench(binary, folder, parameters, emit):
    """The skew cases of the training rows and the byte skew sweep, with their figures."""
    started = cpu_seconds()
    cases = []
    for name, plusargs in SKEW_CASES.items():
        case = outcome(train(binary, folder / f"skew_{name}", parameters, plusargs))
        cases.append(case)
        print(describe(f"skew case {name} ({' '.join(plusargs)})", case))
    trained = cpu_seconds()

    sweep = []
    for skew in SWEEP_SKEWS:
        case = outcome(train(binary, folder / f"sweep_{skew:+.2f}", parameters,
                             [f"+byte_skew_ui={skew}"]))
        sweep.append(case)
        print(describe(f"sweep byte skew {skew:+.2f} UI", case))
    swept = cpu_seconds()

    cycles, bits = worst_training(cases)
    emit("train_cycles", cycles)
    emit("converged_bits", bits)
    distance = worst_distance(sweep)
    if distance is not None:
        emit("sweep_centre_distance_ui", distance)
    emit("sweep_failed_trainings", sum(case.result != "DONE" for case in sweep))
    emit("training_cpu_s", trained - started)
    emit("sweep_cpu_s", swept - trained)

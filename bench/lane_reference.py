#!/usr/bin/env python3
"""Lane bench and its deck again at a converged time step, with the strobe timing compared."""

import argparse
import re
import shutil
import sys
import time
from pathlib import Path
from typing import NamedTuple

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import lane  # noqa: E402
import lane_deck as deck  # noqa: E402
import spice_run  # noqa: E402
from logic_build import built_binary  # noqa: E402
from measure import MeasureError, read_wrdata  # noqa: E402
from measure import lane as lane_measure  # noqa: E402
from measure.timing import edges_between, paired_shift  # noqa: E402
from model.params import ParameterError, read_parameters  # noqa: E402

UI = deck.UI
REFERENCE = deck.Numerics(trtol=1, max_step=5e-12)
INCLUDES = ("lane_corner.inc", "lane_stimulus.inc", "lane_codes.inc", "lane_start.inc")

# Edges pair in order, and a pair further apart than a quarter UI means an edge was lost
PAIRING = 0.25 * UI

# The reference deck takes several times the lane deck's CPU, so the hang guard is wider
LIMIT_S = 6 * 3600

emit = lane.emit


class LaneRun(NamedTuple):
    """What a lane run folder fixes for its deck: supply, first bit's launch, run length and
    the sampler's decision instant (V, s, s, s)."""
    folder: Path
    vdd: float
    launch0: float
    stop: float
    decision: float


def include_value(path, pattern, label):
    match = re.search(pattern, Path(path).read_text(), re.MULTILINE)
    if match is None:
        raise MeasureError(f"{path.name} has no {label}")
    try:
        return float(match.group(1))
    except ValueError:
        raise MeasureError(f"{path.name}: unreadable {label} {match.group(1)!r}") from None


def lane_run(folder):
    """The lane run that the include files of a lane bench run folder describe.

    The bench does not write the launch time, so it is taken back from the run length, which
    lane.lane_stop sets a fixed span after it.
    """
    folder = Path(folder)
    for name in (*INCLUDES, "model_params.txt"):
        if not (folder / name).is_file():
            raise MeasureError(f"{folder} holds no {name}")
    vdd = include_value(folder / "lane_corner.inc", r"^\.param\s+vsupply=(\S+)\s*$", "vsupply")
    stop = include_value(folder / "lane_stimulus.inc", r"^\.csparam\s+lane_stop=(\S+)\s*$", "lane_stop")
    try:
        decision = read_parameters(folder / "model_params.txt")["sampler_decision"]
    except (ParameterError, KeyError) as error:
        raise MeasureError(f"{folder / 'model_params.txt'}: {error}") from None
    launch0 = stop - (lane.SETTLE_UI + lane.COMPARED) * UI - lane.WORD_TAIL
    return LaneRun(folder, vdd, launch0, stop, float(decision))


def run_copy(source, folder, numerics):
    """The lane deck at a time-step setting in folder, on copies of source's include files.

    Returns the deck's CPU seconds.
    """
    folder = Path(folder)
    if folder.exists():
        shutil.rmtree(folder)
    folder.mkdir(parents=True)
    for name in INCLUDES:
        shutil.copy2(source.folder / name, folder / name)
    (folder / "lane_numerics.inc").write_text("\n".join(deck.numerics_include(numerics)) + "\n")
    title = (f"* lane copy of {source.folder}, trtol {numerics.trtol:g}, maximum step "
             f"{numerics.max_step * 1e12:g} ps, {numerics.method}")
    path = folder / "lane.sp"
    path.write_text("\n".join(deck.run_deck(title)) + "\n")
    cpu = spice_run.run(path, folder, outputs=["lane.txt"], limit_s=LIMIT_S)
    lane.check_node_names(folder / "lane.log")
    return cpu


class Timing(NamedTuple):
    """Strobe timing of one run over the compared bits: sampling instants from the eye centre
    (s), and the clock edges and data crossings at the victim's samplers (s)."""
    sampling_even: float
    sampling_odd: float
    clke: object
    clko: object
    data: object
    lag: int


def timing(run, folder):
    """One run's timing, measured by the lane bench's own figures over its compared bits."""
    waves = read_wrdata(Path(folder) / "lane.txt")
    figures = lane_measure.lane_figures(waves, {"launch0": run.launch0}, lane.lane_bits(run.stop), run.vdd,
                                run.decision)
    if figures["prbs_errors"]:
        raise MeasureError(f"{folder}: {figures['prbs_errors']} bit errors in the compared bits")
    t0 = run.launch0 - figures["prbs_lag"] * UI
    t1 = t0 + lane_measure.COMPARED * UI + lane_measure.RX_WINDOW
    t = waves.time
    clocks = [lane_measure.sampling_times(t, waves.vector(f"v({clock})"), run.vdd, t0, t1)
              for clock in ("clke", "clko")]
    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    crossings = edges_between(t, data, 0.0, "both", 0.1 * run.vdd, t0, t1)
    return Timing(figures["sampling_even_ui"] * UI, figures["sampling_odd_ui"] * UI, *clocks, crossings,
                  figures["prbs_lag"])


def compare(label, candidate, reference):
    """Print both runs' timing and the candidate's shifts from the reference (ps, later positive)."""
    if candidate.lag != reference.lag:
        raise MeasureError(f"the runs compare different bits (lag {candidate.lag} against {reference.lag})")
    for side in ("even", "odd"):
        mine, theirs = getattr(candidate, f"sampling_{side}"), getattr(reference, f"sampling_{side}")
        emit(f"{label}_sampling_{side}_ps", mine * 1e12)
        emit(f"reference_sampling_{side}_ps", theirs * 1e12)
        emit(f"sampling_{side}_shift_ps", (mine - theirs) * 1e12)
    for name in ("clke", "clko", "data"):
        mine, theirs = getattr(candidate, name), getattr(reference, name)
        shift = paired_shift(mine, theirs, PAIRING)
        emit(f"{name}_edges", shift.count)
        if name != "data":
            emit(f"{label}_{name}_first_ns", mine[0] * 1e9)
            emit(f"reference_{name}_first_ns", theirs[0] * 1e9)
        emit(f"{name}_shift_ps", shift.mean * 1e12)
        emit(f"{name}_shift_earliest_ps", shift.earliest * 1e12)
        emit(f"{name}_shift_latest_ps", shift.latest * 1e12)


def reference_bench():
    corner = spice_run.Corner()
    binary = built_binary()

    # The bench characterises for itself, so no other bench's results are read
    parameters, driver, char_cpu = lane.characterisation(corner)
    emit("char_cpu_s", char_cpu)
    lane.unmeasured(lane.lane_bench(corner, binary, parameters, driver))

    run = lane_run(corner.folder)
    emit("reference_trtol", REFERENCE.trtol)
    emit("reference_max_step_ps", REFERENCE.max_step * 1e12)
    started = time.process_time()
    cpu = run_copy(run, corner.folder / "reference", REFERENCE)
    compare("lane", timing(run, corner.folder), timing(run, corner.folder / "reference"))
    emit("reference_deck_cpu_s", cpu + time.process_time() - started)


def seconds(text):
    """A time such as 10p, 2.5p or 1e-11 (s)."""
    match = re.fullmatch(r"([0-9.eE+-]+)([pn]?)", text.strip())
    if match is None:
        raise argparse.ArgumentTypeError(f"unreadable time {text!r}")
    return float(match.group(1)) * {"": 1.0, "p": 1e-12, "n": 1e-9}[match.group(2)]


def candidate(argv):
    parser = argparse.ArgumentParser(description="One time-step setting on a copy of a lane run folder")
    parser.add_argument("--lane", type=Path, required=True, help="finished lane bench run folder")
    parser.add_argument("--out", type=Path, required=True, help="folder for this setting's run")
    parser.add_argument("--reference", type=Path, help="folder of a reference run to compare with")
    parser.add_argument("--trtol", type=float, default=REFERENCE.trtol)
    parser.add_argument("--max-step", type=seconds, default=REFERENCE.max_step)
    parser.add_argument("--method", choices=("trap", "gear"), default="trap")
    parser.add_argument("--measure", action="store_true",
                        help="compare the run already in --out, without running it again")
    args = parser.parse_args(argv)
    run = lane_run(args.lane)
    if not args.measure:
        numerics = deck.Numerics(args.trtol, args.max_step, args.method)
        emit("trtol", numerics.trtol)
        emit("max_step_ps", numerics.max_step * 1e12)
        emit("gear", int(numerics.method == "gear"))
        emit("deck_cpu_s", run_copy(run, args.out, numerics))
    own = timing(run, args.out)
    if args.reference is None:
        emit("sampling_even_ps", own.sampling_even * 1e12)
        emit("sampling_odd_ps", own.sampling_odd * 1e12)
    else:
        compare("candidate", own, timing(run, args.reference))


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if argv:
        candidate(argv)
    else:
        reference_bench()


if __name__ == "__main__":
    lane.run_bench(main, __file__)

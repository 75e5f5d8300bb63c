#!/usr/bin/env python3
"""Transistor lane at strobe codes 4 and 8 either side of the one the logic chose, with the offset
codes it found. The lane bench at the same corner runs the chosen code itself (make code-sweep)."""

import argparse
import copy
import os
import sys
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

BENCH = Path(__file__).resolve().parent
sys.path.insert(0, str(BENCH))
sys.path.insert(0, str(BENCH.parent))

import lane  # noqa: E402
import model_bench  # noqa: E402
import spice_run  # noqa: E402
from logic_build import built_binary  # noqa: E402
from measure import MeasureError  # noqa: E402
from model.params import read_parameters  # noqa: E402

STEPS = (-8, 8, -4, 4)
FIGURES = ("prbs_errors", "bits_compared", "eye_width_ui", "sampling_even_ui", "sampling_odd_ui",
           "deck_cpu_s")


def step_label(step):
    if step == 0:
        return "chosen"
    return f"{'minus' if step < 0 else 'plus'}{abs(step)}"


def sweep_codes(chosen, steps=STEPS):
    """Delay codes of the sweep by step, each inside the line's 0..127."""
    codes = {}
    for step in steps:
        code = chosen + step
        if not 0 <= code <= 127:
            raise ValueError(f"code {code} ({step:+d} from the chosen {chosen}) is outside the delay line")
        codes[step] = code
    return codes


def run_code(corner, code, offset_codes, decision, driver, start):
    """One lane run in a folder of its own; returns its figures or the reason it failed."""
    own = copy.copy(corner)
    own.folder = Path(corner.folder) / f"code_{code}"
    own.folder.mkdir(parents=True, exist_ok=True)
    try:
        figures = lane.run_lane(own, code, offset_codes, decision, driver, start)
        lane.unmeasured(figures)
        return figures, None
    except (spice_run.SimulationError, MeasureError, ValueError) as error:
        return None, str(error)


def table_rows(results, codes):
    """Plain-text table of the sweep, in code order."""
    rows = [f"{'step':>6} {'code':>5} {'errors':>7} {'bits':>5} {'eye UI':>7} "
            f"{'even UI':>8} {'odd UI':>8} {'deck s':>7}"]
    for step in sorted(codes):
        figures, failure = results[step]
        head = f"{step:+6d} {codes[step]:5d}"
        if figures is None:
            rows.append(f"{head} failed: {failure}")
            continue
        rows.append(f"{head} {figures['prbs_errors']:7d} {figures['bits_compared']:5d} "
                    f"{figures['eye_width_ui']:7.3f} {figures['sampling_even_ui']:+8.3f} "
                    f"{figures['sampling_odd_ui']:+8.3f} {figures['deck_cpu_s']:7.0f}")
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--jobs", type=int, default=int(os.environ.get("SWEEP_JOBS", "1")),
                        help="lane runs at a time (default $SWEEP_JOBS or 1)")
    args = parser.parse_args(argv)
    if args.jobs < 1:
        raise ValueError("--jobs must be at least 1")
    corner = spice_run.Corner()
    binary = built_binary()

    started = lane.cpu_seconds()
    parameter_file, driver, char_cpu = lane.characterisation(corner)
    lane.emit("char_cpu_s", char_cpu)
    parameters = read_parameters(parameter_file)

    training = model_bench.train_lane_bit(parameter_file, Path(corner.folder) / "lane_training",
                                          binary)
    offset_codes = lane.lane_codes(training)
    codes = sweep_codes(training.strobe_code)
    lane.emit("strobe_code", training.strobe_code)
    lane.emit("offset_code", offset_codes.victim)
    lane.emit("neighbour_offset_code", offset_codes.neighbours)
    lane.emit("other_offset_code", offset_codes.others)

    start = lane.regulator_start(corner)
    decision = parameters["sampler_decision"]

    with ProcessPoolExecutor(max_workers=min(args.jobs, len(codes))) as pool:
        futures = {step: pool.submit(run_code, corner, code, offset_codes, decision, driver, start)
                   for step, code in codes.items()}
        results = {step: future.result() for step, future in futures.items()}

    failed = []
    for step in sorted(codes):
        figures, failure = results[step]
        label = step_label(step)
        lane.emit(f"{label}_code", codes[step])
        if figures is None:
            failed.append(label)
            continue
        for name in FIGURES:
            lane.emit(f"{label}_{name}", figures[name])
    print("\n".join(table_rows(results, codes)))
    lane.emit("sweep_cpu_s", lane.cpu_seconds() - started)
    if failed:
        raise spice_run.SimulationError(f"no figures at {', '.join(failed)}")


if __name__ == "__main__":
    lane.run_bench(main, __file__)

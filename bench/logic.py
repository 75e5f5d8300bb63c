#!/usr/bin/env python3
"""Logic bench: the byte logic trained around the byte model in Verilator."""

import argparse
import os
import re
import resource
import subprocess
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

from logic_build import BuildError, built_binary  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"

# One training a divider phase (R8), each with its own offsets and skews, and one bit whose
# offset lies beyond the DAC's range
CASES = {
    "phase0": ["+clk4_phase=0", "+offset_seed=1", "+skew_seed=1", "+bit_skew_ui=0.1"],
    "phase1": ["+clk4_phase=1", "+offset_seed=2", "+skew_seed=2", "+bit_skew_ui=0.1",
               "+byte_skew_ui=0.3"],
    "phase2": ["+clk4_phase=2", "+offset_seed=3", "+skew_seed=3", "+bit_skew_ui=0.1",
               "+byte_skew_ui=-0.3"],
    "phase3": ["+clk4_phase=3", "+offset_seed=4", "+skew_seed=4", "+bit_skew_ui=0.1",
               "+byte_skew_ui=0.15"],
    "cal_fail": ["+clk4_phase=0", "+offset_seed=1", "+cal_fail_bit=5"],
}

FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*) = (\S+)$")
ASSERTION = re.compile(r"%Error: .*Assertion failed|%Error: .*byte_model: ")


class BenchError(Exception):
    pass


def parse_run(text):
    """Figures (name to text) and the count of assertion errors in one run's output.

    A run must end with its failures line; a figure given twice is an error.
    """
    figures = {}
    errors = 0
    for line in text.splitlines():
        if ASSERTION.search(line):
            errors += 1
            continue
        match = FIGURE.match(line.strip())
        if match:
            name, value = match.groups()
            if name in figures:
                raise BenchError(f"figure {name} printed twice")
            figures[name] = value
    if "failures" not in figures:
        raise BenchError("the run printed no failures line")
    for name in ("failures", "flush_words"):
        if not figures.get(name, "").isdigit():
            raise BenchError(f"{name} is not a count: {figures.get(name)!r}")
    return figures, errors


def run_case(binary, work_dir, plusargs, parameters=None):
    """One run of the testbench; returns its figures and its assertion errors."""
    parameters = PARAMETERS if parameters is None else parameters
    work_dir = Path(work_dir)
    work_dir.mkdir(parents=True, exist_ok=True)
    if not Path(parameters).is_file():
        raise BenchError(f"model parameters {parameters} missing")
    command = [str(binary), f"+model_params={parameters}", "+pass_map=pass_map.txt",
               "+verilator+error+limit+1000", *plusargs]
    result = subprocess.run(command, cwd=work_dir, capture_output=True, text=True)
    (work_dir / "run.log").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(plusargs)}: the simulation ended with code "
                         f"{result.returncode}:\n{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return parse_run(result.stdout + result.stderr)


def summarise(results):
    """Bench figures from the figures of every case (name to (figures, assertion errors))."""
    failures = 0
    for name, (figures, errors) in results.items():
        failures += int(figures["failures"]) + errors
    fail_case = results.get("cal_fail")
    if fail_case is None or "cal_fail_flagged" not in fail_case[0]:
        raise BenchError("the calibration failure case reported no cal_fail_flagged")
    flagged = int(fail_case[0]["cal_fail_flagged"])
    latencies = [int(figures["rx_latency_words"]) for figures, _ in results.values()
                 if "rx_latency_words" in figures]
    if not latencies:
        raise BenchError("no case measured the receive-path latency")
    cycles = [int(figures["train_cycles"]) for figures, _ in results.values()
              if figures.get("training_result") == "DONE"]
    summary = {
        "failures": failures,
        "cal_fail_flagged": flagged,
        "rx_latency_words": max(latencies),
        "flush_words": int(next(iter(results.values()))[0]["flush_words"]),
    }
    if cycles:
        summary["train_cycles"] = max(cycles)
    return summary


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--case", action="append", choices=sorted(CASES),
                        help="run only this case (repeatable); no bench figures are printed")
    parser.add_argument("--out", type=Path, help="work folder (default $SIGNOFF_DIR or build/logic)")
    arguments = parser.parse_args()
    work = (arguments.out or Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))).resolve()
    binary = built_binary()

    results = {}
    for name in arguments.case or CASES:
        plusargs = CASES[name]
        figures, errors = run_case(binary, work / name, plusargs)
        results[name] = (figures, errors)
        result = figures.get("training_result", "?")
        print(f"logic bench: {name} ended in {result}, {figures['failures']} failed checks, "
              f"{errors} assertion errors", file=sys.stderr)
        for line in (work / name / "run.log").read_text().splitlines():
            if line.startswith("check failed") or ASSERTION.search(line):
                print(f"logic bench: {name}: {line}", file=sys.stderr)

    if arguments.case:
        return
    for name, value in summarise(results).items():
        print(f"{name} = {value}")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"logic_cpu_s = {usage.ru_utime + usage.ru_stime:.1f}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, BuildError) as error:
        print(f"logic bench failed: {error}", file=sys.stderr)
        sys.exit(1)

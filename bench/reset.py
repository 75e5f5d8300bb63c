#!/usr/bin/env python3
"""Reset test: the byte logic in Icarus from an unknown and from random power-up states."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
PORTS = ("tx_d", "dq_oe", "dqs_oe", "vddr_en", "cal", "os_code", "dly_sel", "rx_word",
         "rx_valid", "reg_rdata")

# Each stimulus runs once from X and once from each random state; the third stimulus starts
# the strobe only after reset.
STIMULI = (1, 2, 3)
DEPOSITS = (None, 11, 12)

SIGNATURE = re.compile(r"^signature_([a-z_]+) = ([0-9a-fA-FxXzZ]+)$")
UNKNOWN = re.compile(r"^unknown output: ([a-z_]+)$")
COUNT = re.compile(r"^unknown_outputs = (\d+)$")
CHECK_START = re.compile(r"^check_start_ps = (\d+)$")
ERROR_TIME = re.compile(r"^Time: (\d+) ")


class BenchError(Exception):
    pass


def parse_run(text):
    """Ports seen unknown, the signature of each port and the assertion errors after reset.

    An assertion may fire before reset from a random power-up state; only those from the
    start of the checks on are counted.
    """
    unknown = set()
    signatures = {}
    count = None
    start = None
    error_times = []
    previous = ""
    for line in text.splitlines():
        line = line.strip()
        if (match := ERROR_TIME.match(line)) and previous.startswith("ERROR:"):
            error_times.append(int(match.group(1)))
        elif match := CHECK_START.match(line):
            start = int(match.group(1))
        elif match := UNKNOWN.match(line):
            unknown.add(match.group(1))
        elif match := SIGNATURE.match(line):
            signatures[match.group(1)] = match.group(2).lower()
        elif match := COUNT.match(line):
            count = int(match.group(1))
        previous = line
    if start is None:
        raise BenchError("the run printed no check_start_ps line")
    if count is None:
        raise BenchError("the run printed no unknown_outputs line")
    missing = [port for port in PORTS if port not in signatures]
    if missing:
        raise BenchError(f"the run printed no signature for {', '.join(missing)}")
    strange = (unknown | set(signatures)) - set(PORTS)
    if strange:
        raise BenchError(f"the run names unknown ports {', '.join(sorted(strange))}")
    if count != len(unknown):
        raise BenchError(f"the run counts {count} unknown outputs and lists {len(unknown)}")
    errors = sum(1 for time in error_times if time >= start)
    return unknown, signatures, errors


def unknown_ports(runs):
    """Ports unknown in any run, or whose values differ between runs of one stimulus.

    `runs` maps (stimulus, deposit) to the parsed result of that run. A port that depends
    on the power-up state after reset is as unknown as one that shows X.
    """
    unknown = set()
    for result, _, _ in runs.values():
        unknown |= result
    for stimulus in {key[0] for key in runs}:
        group = [signatures for (seed, _), (_, signatures, _) in runs.items() if seed == stimulus]
        for port in PORTS:
            values = {signatures[port] for signatures in group if port not in unknown}
            if len(values) > 1:
                unknown.add(port)
    return unknown


def run(command, cwd):
    result = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    if result.returncode != 0:
        raise BenchError(f"{' '.join(map(str, command))} ended with code {result.returncode}:\n"
                         f"{result.stdout[-2000:]}{result.stderr[-2000:]}")
    return result.stdout + result.stderr


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "reset"))
    work.mkdir(parents=True, exist_ok=True)

    run(["iverilog-vpi", str(ROOT / "verif" / "deposit.c"), "-o", str(work / "deposit.vpi")], work)
    run(["iverilog", "-g2012", "-o", str(work / "reset_bench.vvp"), "-s", "reset_bench",
         "-c", str(ROOT / "rtl" / "files.f"), str(ROOT / "verif" / "reset_bench.sv")], ROOT)

    runs = {}
    for stimulus in STIMULI:
        for deposit in DEPOSITS:
            command = ["vvp", "-n", "-M", str(work), "-m", "deposit", str(work / "reset_bench.vvp"),
                       f"+stimulus_seed={stimulus}"]
            if deposit is not None:
                command.append(f"+deposit_seed={deposit}")
            text = run(command, work)
            (work / f"run_{stimulus}_{deposit or 'x'}.log").write_text(text)
            runs[(stimulus, deposit)] = parse_run(text)

    unknown = unknown_ports(runs)
    for port in sorted(unknown):
        print(f"reset bench: {port} is unknown or depends on the power-up state", file=sys.stderr)
    errors = sum(result[2] for result in runs.values())
    if errors:
        print(f"reset bench: {errors} assertion errors after reset", file=sys.stderr)
    print(f"unknown_outputs = {len(unknown)}")
    print(f"assertion_errors = {errors}")
    print(f"reset_runs = {len(runs)}")


if __name__ == "__main__":
    try:
        main()
    except (BenchError, OSError) as error:
        print(f"reset bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Byte logic through OpenROAD-flow-scripts on ihp-sg13g2, to the routed design and its slacks."""

import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("ihp-sg13g2") / "byte_logic" / "base"
CORNERS = ("slow", "fast")
CHECKS = {"setup": "max", "hold": "min"}
CI_CORES = 4

HEADING = re.compile(r"^== (.+?)\s*$")
SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (\S+)\s*$")
PATH_CORNER = re.compile(r"^Corner: (\S+)\s*$")
DIGITS = re.compile(r"^-?\d+\.(\d+)$")
TIME_UNIT = re.compile(r"^\s*time\s+(\S+)\s*$")
DESIGN_LINE = re.compile(r"^(cells|cell_area_um2|core_area_um2)\s+(\d+(?:\.\d+)?)\s*$")
DRC_ENTRY = re.compile(r"^\s*violation type:", re.IGNORECASE)
DRC_COUNT = re.compile(r"Number of violations = (\d+)")


class FlowError(Exception):
    pass


def flow_cores(environ=os.environ):
    """FLOW_CORES if set, else the cores this process may use, at most CI_CORES where CI is set."""
    if environ.get("FLOW_CORES"):
        text = environ["FLOW_CORES"]
        if not text.isdigit() or int(text) < 1:
            raise FlowError(f"FLOW_CORES = {text!r} is not a positive whole number")
        return int(text)
    cores = len(os.sched_getaffinity(0))
    if environ.get("CI", "").lower() not in ("", "0", "false"):
        cores = min(cores, CI_CORES)
    return cores


def sections(text):
    """The report's sections by their '== name' headings, in order."""
    found = {}
    name = None
    for line in text.splitlines():
        if match := HEADING.match(line):
            name = match.group(1)
            if name in found:
                raise FlowError(f"section '{name}' appears twice")
            found[name] = []
        elif name is not None:
            found[name].append(line)
    return found


def worst_slack(lines, corner, path_type):
    """Smallest slack of the paths in one section, each checked for its corner and path type.

    OpenSTA marks a slack that rounds to zero but is negative as VIOLATED; it is returned as one
    step of the last printed digit below zero, so that it never reads as met.
    """
    slacks = []
    starts = 0
    for line in lines:
        if line.startswith("Startpoint:"):
            starts += 1
        elif match := PATH_TYPE.match(line):
            if match.group(1) != path_type:
                raise FlowError(f"{corner} section holds a path of type {match.group(1)}")
        elif match := PATH_CORNER.match(line):
            if match.group(1) != corner:
                raise FlowError(f"{corner} section holds a path of corner {match.group(1)}")
        elif match := SLACK.match(line):
            text, verdict = match.groups()
            digits = DIGITS.match(text)
            if not digits:
                raise FlowError(f"unreadable slack '{text}'")
            value = float(text)
            if verdict == "MET" and value < 0:
                raise FlowError(f"slack {text} is marked MET")
            if verdict == "VIOLATED":
                if value > 0:
                    raise FlowError(f"slack {text} is marked VIOLATED")
                value = min(value, -(10 ** -len(digits.group(1))))
            slacks.append(value)
    if not slacks:
        raise FlowError(f"no path with a slack in the {corner} {path_type} section")
    if starts != len(slacks):
        raise FlowError(f"{starts} paths but {len(slacks)} slacks in the {corner} {path_type} section")
    return min(slacks)


def parse_corner_checks(text):
    """Worst setup and hold slack (ns) at each corner, and the design's cells and areas."""
    found = sections(text)
    units = found.get("units")
    if units is None:
        raise FlowError("the report has no units section")
    time_units = [match.group(1) for line in units if (match := TIME_UNIT.match(line))]
    if time_units != ["1ns"]:
        raise FlowError(f"time unit is {time_units or 'missing'}, not 1ns")

    figures = {}
    for corner in CORNERS:
        for check, path_type in CHECKS.items():
            name = f"{corner} {check}"
            if name not in found:
                raise FlowError(f"the report has no '{name}' section")
            figures[f"{check}_slack_{corner}_ns"] = worst_slack(found[name], corner, path_type)

    design = {}
    for line in found.get("design", []):
        if match := DESIGN_LINE.match(line):
            design[match.group(1)] = float(match.group(2))
    for key in ("cells", "cell_area_um2", "core_area_um2"):
        if key not in design:
            raise FlowError(f"the report gives no {key}")
    figures.update(design)
    figures["cells"] = int(figures["cells"])
    return figures


def parse_route_drc(report, log):
    """Violations left after detailed routing: the router's last count, which must agree with
    the entries of its violation report."""
    counts = DRC_COUNT.findall(log)
    if not counts:
        raise FlowError("the detailed routing log gives no violation count")
    if "Complete detail routing" not in log:
        raise FlowError("the detailed routing log does not reach its end")
    count = int(counts[-1])
    entries = sum(1 for line in report.splitlines() if DRC_ENTRY.match(line))
    if entries != count:
        raise FlowError(f"the router counts {count} violations and its report lists {entries}")
    return count


def run_flow(work, cores):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(flow_home) / "Makefile"), f"DESIGN_CONFIG={CONFIG}",
               f"WORK_HOME={work}", f"NUM_CORES={cores}", "finish"]
    # OpenROAD's waiting threads sleep instead of spinning. Global placement took 99 CPU s in
    # place of 133 s at 4 threads on the same database, with the same result.
    environ = dict(os.environ, TMPDIR="/tmp", OMP_WAIT_POLICY="PASSIVE")
    log_path = work / "flow.log"
    with open(log_path, "w") as log:
        result = subprocess.run(command, cwd=work, env=environ, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        tail = log_path.read_text(errors="replace").splitlines()[-40:]
        raise FlowError(f"the flow ended with code {result.returncode}:\n" + "\n".join(tail))


def read(path):
    try:
        return path.read_text()
    except OSError as error:
        raise FlowError(f"can't read {path}: {error}") from error


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cores = flow_cores()

    start = time.monotonic()
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run_flow(work, cores)
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    wall = time.monotonic() - start

    reports = work / "reports" / DESIGN
    violations = parse_route_drc(read(reports / "5_route_drc.rpt"),
                                 read(work / "logs" / DESIGN / "5_2_route.log"))
    figures = parse_corner_checks(read(reports / "6_corner_checks.rpt"))

    print(f"route_violations = {violations}")
    for corner in CORNERS:
        for check in CHECKS:
            name = f"{check}_slack_{corner}_ns"
            print(f"{name} = {figures[name]:.4f}")
    print(f"cells = {figures['cells']}")
    print(f"cell_area_um2 = {figures['cell_area_um2']:.1f}")
    print(f"core_area_um2 = {figures['core_area_um2']:.1f}")
    print(f"flow_cores = {cores}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"flow_wall_s = {wall:.0f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Strobe margin at tt: the model's pass map of the lane bit beside the transistor code sweep."""

import argparse
import re
import sys
from pathlib import Path
from typing import NamedTuple

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(Path(__file__).resolve().parent))

from training_trace import PassMapError, read_pass_map  # noqa: E402

SECTION = "Result at tt"
COLUMNS = 7
LANE_PIN = 3


class SweepError(Exception):
    pass


class SweepPoint(NamedTuple):
    code: int
    errors: int
    eye_width_ui: float
    even_ui: float
    odd_ui: float


def list_table_rows(lines):
    """Rows of the first list-table in lines, each a list of cell texts."""
    rows = []
    inside = False
    for line in lines:
        if not inside:
            inside = line.strip() == ".. list-table::"
            continue
        if not line.strip() or line.strip().startswith(":"):
            if rows and not line.strip():
                continue
            continue
        if not line.startswith(" "):
            break
        row = re.fullmatch(r"\s*\* - (.*)", line)
        cell = re.fullmatch(r"\s*- (.*)", line)
        if row:
            rows.append([row.group(1).strip()])
        elif cell and rows:
            rows[-1].append(cell.group(1).strip())
        elif rows and rows[-1]:
            rows[-1][-1] += " " + line.strip()
        else:
            raise SweepError(f"unreadable table line {line!r}")
    return rows


def number(text, row):
    try:
        return float(text.replace(",", ""))
    except ValueError:
        raise SweepError(f"row {row}: {text!r} is not a number") from None


def read_code_sweep(path):
    """Points of the code sweep's table at tt: code, bit errors, eye width, both sampler offsets."""
    lines = Path(path).read_text().splitlines()
    try:
        start = lines.index(SECTION)
    except ValueError:
        raise SweepError(f"{path} has no section {SECTION!r}") from None
    rows = list_table_rows(lines[start:])
    if len(rows) < 3:
        raise SweepError(f"{path}: the table under {SECTION!r} has fewer than two points")

    points = []
    for number_in_table, row in enumerate(rows[1:], 1):
        if len(row) != COLUMNS:
            raise SweepError(f"{path}: row {number_in_table} has {len(row)} cells, not {COLUMNS}")
        code = number(row[1], number_in_table)
        errors = number(row[2], number_in_table)
        if code != int(code) or errors != int(errors) or errors < 0:
            raise SweepError(f"{path}: row {number_in_table} has a code or error count that is no count")
        width = number(row[3], number_in_table)
        if not 0 < width <= 1:
            raise SweepError(f"{path}: row {number_in_table} has an eye width of {width} UI")
        points.append(SweepPoint(int(code), int(errors), width, number(row[4], number_in_table),
                                 number(row[5], number_in_table)))
    codes = [point.code for point in points]
    if codes != sorted(set(codes)):
        raise SweepError(f"{path}: the codes {codes} do not rise")
    return points


def plot(pass_map, sweep_path, output):
    codes, passes, settings = read_pass_map(pass_map)
    points = read_code_sweep(sweep_path)
    sweep_codes = np.array([point.code for point in points])
    even = np.array([point.even_ui for point in points])
    odd = np.array([point.odd_ui for point in points])
    half = min(point.eye_width_ui for point in points) / 2

    figure, (top, bottom) = plt.subplots(2, 1, figsize=(7.2, 4.6), dpi=100, sharex=True,
                                         gridspec_kw={"height_ratios": [1, 1.4]})

    # model pass map of the lane bit and the byte
    rows = np.vstack([passes[:, LANE_PIN], passes[:, -1]])
    top.imshow(rows, aspect="auto", cmap=ListedColormap(["#d9d9d9", "#74c476"]), vmin=0, vmax=1,
               interpolation="nearest", extent=(codes[0] - 0.5, codes[-1] + 0.5, 1.5, -0.5))
    clean = [point.code for point in points if point.errors == 0]
    failed = [point.code for point in points if point.errors > 0]
    top.plot(clean, [2.2] * len(clean), "o", color="tab:green", markersize=5,
             label="transistor lane, 0 errors")
    if failed:
        top.plot(failed, [2.2] * len(failed), "x", color="tab:red", markersize=6,
                 label="transistor lane, errors")
    top.axvline(settings["centre"], color="tab:red", linewidth=1.2,
                label=f"chosen code {settings['centre']}")
    top.set_ylim(2.7, -0.5)
    top.set_yticks([0, 1, 2.2], [f"model DQ{LANE_PIN}", "model byte", "transistors"], fontsize=8)
    top.set_title("Model pass map of the lane bit's training (green: no PRBS7 error in 128 bits)",
                  fontsize=9)
    top.legend(loc="lower right", fontsize=7, ncol=3)

    # transistor sampling instants against code, and a straight line through them
    slope, intercept = np.polyfit(sweep_codes, (even + odd) / 2, 1)
    if slope <= 0:
        raise SweepError("the sampling instants do not move later with the code")
    span = np.array([(-half - intercept) / slope, (half - intercept) / slope])
    line = np.linspace(span[0], span[1], 2)
    bottom.axhspan(-half, half, color="#e5f5e0", label=f"inside the eye (width {2 * half:.3f} UI)")
    bottom.plot(line, slope * line + intercept, "--", color="grey", linewidth=1,
                label=f"straight line, {slope:.4f} UI a code")
    bottom.plot(sweep_codes, even, "o", color="tab:blue", markerfacecolor="none", markersize=8,
                label="even sampler")
    bottom.plot(sweep_codes, odd, "s", color="tab:orange", markersize=4, label="odd sampler")
    bottom.axhline(0, color="black", linewidth=0.6)
    bottom.set_ylim(-0.7, 0.7)
    bottom.set_ylabel("from the eye centre (UI)", fontsize=8)
    bottom.set_xlabel("strobe delay code", fontsize=8)
    bottom.set_title("Transistor lane at tt: sampling instant against code (code sweep)", fontsize=9)
    bottom.legend(loc="upper left", fontsize=7)
    bottom.grid(True, alpha=0.3)
    bottom.set_xlim(codes[0] - 0.5, codes[-1] + 0.5)
    for axis in (top, bottom):
        axis.tick_params(labelsize=7)

    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)

    # a 64-colour palette keeps the committed PNG small
    Image.open(output).convert("RGB").quantize(colors=64).save(output, optimize=True)
    return span


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pass_map", type=Path, help="pass_map.txt of the lane bench's lane_training")
    parser.add_argument("output", type=Path)
    parser.add_argument("--code-sweep", type=Path, default=ROOT / "doc" / "code_sweep.rst")
    arguments = parser.parse_args()
    try:
        span = plot(arguments.pass_map, arguments.code_sweep, arguments.output)
    except (PassMapError, SweepError, OSError) as error:
        sys.exit(f"strobe_margin: {error}")
    print(f"transistor sampling instants leave the eye at codes {span[0]:.1f} and {span[1]:.1f} "
          "on the straight line")


if __name__ == "__main__":
    main()

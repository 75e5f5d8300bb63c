#!/usr/bin/env python3
"""Eye plot of one lane run at the receive pad and at the sampler input."""

import argparse
import math
import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

from measure import MeasureError, eye_width, read_wrdata  # noqa: E402

UI = 500e-12
FIGURES = ("eye_width_ui", "pad_eye_height_mv", "bits_compared")
FIGURE_LINE = re.compile(r"(\w+) = (\S+)")

# The preamble (VDDR start, the first serialiser frames) is left out at the start, and the last
# bits, which may still be in flight in the receiver when the run stops, at the end.
SKIP_START = 14e-9
SKIP_END = 4e-9


class LaneRunError(Exception):
    pass


def read_figures(path, names=FIGURES):
    """The bench's printed figures (name = value) from a command log."""
    figures = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        match = FIGURE_LINE.fullmatch(line.strip())
        if not match:
            continue
        name, text = match.groups()
        try:
            value = float(text)
        except ValueError:
            raise LaneRunError(f"{path} line {number}: {line!r}") from None
        if not math.isfinite(value):
            raise LaneRunError(f"{path} line {number}: {line!r}")
        if name in figures:
            raise LaneRunError(f"{path} line {number}: {name} printed twice")
        figures[name] = value
    missing = [name for name in names if name not in figures]
    if missing:
        raise LaneRunError(f"{path}: no {', '.join(missing)}")
    return figures


def supply(header):
    """The corner's supply from the run's header (.param vdd=...)."""
    found = re.findall(r"^\.param\s+vdd\s*=\s*(\S+)\s*$", Path(header).read_text(), re.MULTILINE)
    if len(found) != 1:
        raise LaneRunError(f"{header} gives the supply {len(found)} times, not once")
    try:
        vdd = float(found[0])
    except ValueError:
        raise LaneRunError(f"{header}: supply {found[0]!r} is not a number") from None
    if not 0.5 < vdd < 2.0:
        raise LaneRunError(f"{header}: supply of {vdd} V")
    return vdd


def receiver_view(cells):
    """'extracted' when the run's netlist took rx_afe and rx_vddr from the layout, else 'schematic'."""
    text = Path(cells).read_text()
    extracted = [cell for cell in ("rx_afe", "rx_vddr")
                 if re.search(rf"^\* {cell}, extracted\b", text, re.MULTILINE)]
    for cell in ("rx_afe", "rx_vddr"):
        if not re.search(rf"^\.subckt {cell}\s", text, re.MULTILINE):
            raise LaneRunError(f"{cells} holds no subcircuit {cell}")
    if len(extracted) == 1:
        raise LaneRunError(f"{cells}: only {extracted[0]} is extracted")
    return "extracted" if extracted else "schematic"


def folded(t, v, first, last, period):
    """Traces of v cut into windows of one period, the first starting at time first."""
    traces = []
    start = first
    while start + period <= last:
        inside = (t >= start) & (t <= start + period)
        traces.append(((t[inside] - start), v[inside]))
        start += period
    if not traces:
        raise LaneRunError("the run is shorter than one window")
    return traces


def window_start(t, v, threshold, first, last):
    """First time from first at which the eye's centre lies in the middle of a 2 UI window."""
    try:
        eye = eye_width(t, v, UI, threshold, first, last)
    except MeasureError as error:
        raise LaneRunError(str(error)) from None
    phase = (eye.centre - UI) % UI
    return first + (phase - first) % UI


def plot(run, corner, output):
    folder = Path(run) / corner
    if not folder.is_dir():
        raise LaneRunError(f"no run folder {folder}")
    vdd = supply(folder / "header.spice")
    figures = read_figures(folder / "command.log")
    view = receiver_view(folder / "cells.spice")
    waves = read_wrdata(folder / "lane.txt")
    t = waves.time
    first = t[0] + SKIP_START
    last = t[-1] - SKIP_END

    pad = waves.vector("v(dq_far)")
    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    panels = ((pad, vdd / 2, "Receive pad (dq_far)"),
              (data, 0.0, "Sampler input (rxp - rxn)"))

    figure, axes = plt.subplots(1, 2, figsize=(7.2, 3.2), dpi=100)
    for axis, (signal, threshold, title) in zip(axes, panels):
        start = window_start(t, signal, threshold, first, last)
        for times, trace in folded(t, signal, start, last, 2 * UI):
            axis.plot(times * 1e12, trace, color="tab:blue", linewidth=0.4, alpha=0.4)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time in 2 UI (ps)", fontsize=8)
        axis.set_ylabel("V", fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_xlim(0, 2 * UI * 1e12)
        axis.grid(True, alpha=0.3)

    width = figures["eye_width_ui"]
    half = width * UI * 1e12 / 2
    axes[1].annotate("", xy=(UI * 1e12 - half, 0), xytext=(UI * 1e12 + half, 0),
                     arrowprops={"arrowstyle": "<->", "color": "tab:red", "linewidth": 1})
    axes[1].text(UI * 1e12, 0.03, f"{width:.3f} UI", color="tab:red", ha="center", va="bottom",
                 fontsize=8)
    figure.suptitle(f"Lane bench at {corner}, {view} receiver, {figures['bits_compared']:.0f} bits "
                    f"compared\neye width {width:.3f} UI at the sampler input, pad eye height "
                    f"{figures['pad_eye_height_mv']:.0f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(output)
    plt.close(figure)

    # a 64-colour palette keeps the committed PNG small
    Image.open(output).convert("RGB").quantize(colors=64).save(output, optimize=True)


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", type=Path, help="the lane bench's folder, one folder a corner below it")
    parser.add_argument("corner")
    parser.add_argument("output", type=Path)
    arguments = parser.parse_args()
    try:
        plot(arguments.run, arguments.corner, arguments.output)
    except (LaneRunError, MeasureError, OSError) as error:
        sys.exit(f"lane_eye: {error}")


if __name__ == "__main__":
    main()

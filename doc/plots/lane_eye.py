#!/usr/bin/env python3
"""Makes doc/eye_tt.png, the tt eye at the pad and at the sampler input, from a lane run."""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

from measure import read_wrdata  # noqa: E402

UI = 500e-12
RUN = ROOT / "build/signoff/dq_slice.sim.lane/spec/lane/tt"


def folded(t, v, t0, t1, period):
    """Traces of v cut into windows of one period, starting at t0."""
    traces = []
    start = t0
    while start + period <= t1:
        inside = (t >= start) & (t <= start + period)
        traces.append(((t[inside] - start) * 1e12, v[inside]))
        start += period
    return traces


def main():
    run = Path(sys.argv[1]) if len(sys.argv) > 1 else RUN
    waves = read_wrdata(run / "lane.txt")
    t = waves.time
    values = {}
    for line in (run / "command.log").read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=":
            values[parts[0]] = float(parts[2])
    t0 = t[0] + 14e-9
    t1 = t[-1] - 4e-9

    figure, axes = plt.subplots(1, 2, figsize=(8, 3.2), dpi=90)
    panels = ((axes[0], waves.vector("v(dq_far)"), "Receive pad", "V"),
              (axes[1], waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)"),
               "Sampler input (rxp - rxn)", "V"))
    for axis, signal, title, unit in panels:
        for times, trace in folded(t, signal, t0, t1, 2 * UI):
            axis.plot(times, trace, color="tab:blue", linewidth=0.4, alpha=0.5)
        axis.set_title(title, fontsize=9)
        axis.set_xlabel("time in 2 UI (ps)", fontsize=8)
        axis.set_ylabel(unit, fontsize=8)
        axis.tick_params(labelsize=7)
        axis.set_xlim(0, 1000)
    width = values.get("eye_width_ui")
    height = values.get("pad_eye_height_mv")
    if width is not None and height is not None:
        figure.suptitle(f"Lane bench, tt, schematic: eye width {width:.2f} UI at the sampler input, "
                        f"pad eye height {height:.0f} mV", fontsize=9)
    figure.tight_layout()
    figure.savefig(ROOT / "doc/eye_tt.png")


if __name__ == "__main__":
    main()

"""Generates doc/training_trace.png: per-bit pass maps of the strobe sweep and the chosen centre."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT / "bench"))

from measure import MeasureError as PassMapError  # noqa: E402
from measure import read_pass_map  # noqa: E402
from measure.pass_map import PINS  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("pass_map", type=Path)
    parser.add_argument("png", type=Path, nargs="?", default=ROOT / "doc" / "training_trace.png")
    arguments = parser.parse_args()

    codes, passes, settings = read_pass_map(arguments.pass_map)
    labels = [f"DQ{p}" for p in range(PINS)] + ["byte"]

    figure, axes = plt.subplots(figsize=(8, 3), dpi=100)
    axes.imshow(passes.T, aspect="auto", cmap=ListedColormap(["#d9d9d9", "#74c476"]), vmin=0, vmax=1,
                interpolation="nearest",
                extent=(codes[0] - 0.5, codes[-1] + 0.5, len(labels) - 0.5, -0.5))
    first = settings["eye_start"]
    axes.add_patch(Rectangle((first - 0.5, PINS - 0.5), settings["eye_codes"], 1, fill=False,
                             edgecolor="tab:blue", linewidth=2, label="chosen run"))
    axes.axvline(settings["centre"], color="tab:red", linewidth=1.5,
                 label=f"centre, code {settings['centre']}")
    axes.set_yticks(range(len(labels)), labels)
    axes.set_xlabel("strobe delay code")
    axes.set_title("PRBS7 pass (green) at each delay code, 128 bits a code, model")
    axes.legend(loc="upper left", bbox_to_anchor=(1.01, 1.0), fontsize=8)
    figure.tight_layout()
    figure.savefig(arguments.png)


if __name__ == "__main__":
    main()

"""Generates doc/channel_loss.png: |S21| of the interposer victim line, bare and with pads."""

import sys
import tempfile
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
sys.path.insert(0, str(ROOT))
from channel import channel_sim  # noqa: E402

MARK_HZ = 1e9
CURVES = (
    ("bare line", False, "tab:blue", (8, 8)),
    ("with pads and ESD", True, "tab:orange", (-66, -16)),
)


def main():
    figure, axes = plt.subplots(figsize=(6, 4), dpi=100)
    with tempfile.TemporaryDirectory(prefix="channel_loss_") as folder:
        for label, pads, colour, offset in CURVES:
            frequency, s21 = channel_sim.s21(folder, 0, 5e9, 101, pads=pads)
            loss = 20 * np.log10(np.abs(s21))
            mark = np.interp(MARK_HZ, frequency, loss)
            axes.plot(frequency / 1e9, loss, color=colour, label=label)
            axes.plot(MARK_HZ / 1e9, mark, "o", color=colour)
            axes.annotate(f"{mark:.2f} dB", (MARK_HZ / 1e9, mark), textcoords="offset points",
                          xytext=offset, color=colour)
    axes.axvline(MARK_HZ / 1e9, color="grey", linestyle=":", linewidth=1)

    axes.set_xlim(0, 5)
    axes.set_xlabel("frequency (GHz)")
    axes.set_ylabel("|S21| (dB)")
    axes.set_title("3 mm interposer line, neighbours at 50 ohm, 50 ohm system")
    axes.grid(True, alpha=0.3)
    axes.legend(loc="lower left")
    figure.tight_layout()
    figure.savefig(ROOT / "doc" / "channel_loss.png")


if __name__ == "__main__":
    main()

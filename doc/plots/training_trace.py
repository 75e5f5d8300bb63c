"""Generates doc/training_trace.png: per-bit pass maps of the strobe sweep and the chosen centre."""

import argparse
from pathlib import Path

import matplotlib
import numpy as np

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
from matplotlib.colors import ListedColormap  # noqa: E402
from matplotlib.patches import Rectangle  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PINS = 8
CODES = 128
HEADER = ["code"] + [f"p{p}" for p in range(PINS)] + ["byte"]


class PassMapError(Exception):
    pass


def read_pass_map(path):
    """Pass maps (codes by pins plus the byte) and the chosen centre, run start and length."""
    settings = {}
    rows = []
    header_seen = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in ("centre", "eye_start", "eye_codes"):
            if len(fields) != 2 or not fields[1].isdigit():
                raise PassMapError(f"{path} line {number}: {line!r}")
            settings[fields[0]] = int(fields[1])
        elif fields == HEADER:
            header_seen = True
        elif header_seen and len(fields) == len(HEADER) and all(f.isdigit() for f in fields):
            rows.append([int(f) for f in fields])
        else:
            raise PassMapError(f"{path} line {number}: {line!r}")

    missing = [name for name in ("centre", "eye_start", "eye_codes") if name not in settings]
    if missing or not rows:
        raise PassMapError(f"{path}: no {', '.join(missing) or 'codes'}")
    table = np.array(rows)
    codes = table[:, 0]
    if np.any(np.diff(codes) != 1) or codes[0] != 0 or codes[-1] >= CODES:
        raise PassMapError(f"{path}: codes must run from 0 upwards in steps of 1")
    passes = table[:, 1:]
    if np.any(passes > 1):
        raise PassMapError(f"{path}: a pass entry is neither 0 nor 1")
    if np.any(passes[:, -1] != np.all(passes[:, :-1] == 1, axis=1)):
        raise PassMapError(f"{path}: the byte column is not the AND of the pins")
    return codes, passes, settings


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

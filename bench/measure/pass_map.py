"""Pass maps of the training's strobe sweep, as the logic bench writes them (pass_map.txt)."""

from pathlib import Path

import numpy as np

from .waves import MeasureError

PINS = 8
CODES = 128
HEADER = ["code"] + [f"p{pin}" for pin in range(PINS)] + ["byte"]
SETTINGS = ("centre", "eye_start", "eye_codes")


def read_pass_map(path):
    """Codes, the pass map (codes by pins plus the byte) and the chosen centre, run start and length."""
    settings = {}
    rows = []
    header_seen = False
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        if fields[0] in SETTINGS and not header_seen:
            if len(fields) != 2 or not fields[1].isdigit() or fields[0] in settings:
                raise MeasureError(f"{path} line {number}: {line!r}")
            settings[fields[0]] = int(fields[1])
        elif fields == HEADER and not header_seen:
            header_seen = True
        elif header_seen and len(fields) == len(HEADER) and all(f.isdigit() for f in fields):
            rows.append([int(f) for f in fields])
        else:
            raise MeasureError(f"{path} line {number}: {line!r}")

    missing = [name for name in SETTINGS if name not in settings]
    if missing or not rows:
        raise MeasureError(f"{path}: no {', '.join(missing) or 'codes'}")
    table = np.array(rows)
    codes = table[:, 0]
    if np.any(codes != np.arange(len(rows))) or codes[-1] >= CODES:
        raise MeasureError(f"{path}: codes must run from 0 upwards in steps of 1")
    passes = table[:, 1:]
    if np.any(passes > 1):
        raise MeasureError(f"{path}: a pass entry is neither 0 nor 1")
    if np.any(passes[:, -1] != np.all(passes[:, :-1] == 1, axis=1)):
        raise MeasureError(f"{path}: the byte column is not the AND of the pins")
    return codes, passes, settings

"""Merges the fingers of each transistor in Magic's extracted netlist into one multi-finger device.

Magic writes every finger as a device of its own, which multiplies the PSP instances of a block
by its finger count. Fingers in parallel (same model, gate, bulk, length and finger width, on the
same pair of source and drain nets) become one device with ng fingers, the summed width and the
summed junction areas and perimeters, as the kit's device has them when its areas are given.
Devices with every terminal on one net (dummies) are dropped. Every other line, and every
parasitic capacitor, is written as it came.

usage: merge_fingers.py EXTRACTED.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
AREAS = ("as", "ad", "ps", "pd")


class NetlistError(Exception):
    pass


def value(text):
    match = NUMBER.match(text)
    if not match:
        raise NetlistError(f"not a number: {text!r}")
    return float(match.group(1)) * SCALE[match.group(2)]


def logical_lines(text):
    lines = []
    for line in text.splitlines():
        if line.startswith("+"):
            if not lines:
                raise NetlistError("continuation line before any line")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def parse_mos(line):
    tokens = line.split()
    if len(tokens) < 6 or tokens[5] not in MOS_MODELS:
        return None
    params = {}
    for token in tokens[6:]:
        if "=" not in token:
            raise NetlistError(f"unexpected token {token!r} in {line!r}")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    for key in ("w", "l") + AREAS:
        if key not in params:
            raise NetlistError(f"no {key} in {line!r}")
    if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
        raise NetlistError(f"already merged or multiplied: {line!r}")
    drain, gate, source, bulk = tokens[1:5]
    return {"name": tokens[0], "d": drain, "g": gate, "s": source, "b": bulk, "model": tokens[5],
            "params": params}


def merge(text):
    """The netlist with fingers merged, and the number of devices before and after."""
    out = []
    groups = OrderedDict()
    slots = {}
    count = 0
    for line in logical_lines(text):
        device = parse_mos(line) if line[:1] in "Xx" else None
        if device is None:
            out.append(line)
            continue
        count += 1
        if device["d"] == device["g"] == device["s"] == device["b"]:
            continue
        key = (device["model"], device["g"], device["b"], frozenset((device["d"], device["s"])),
               value(device["params"]["l"]), value(device["params"]["w"]))
        if key not in groups:
            groups[key] = []
            slots[key] = len(out)
            out.append(None)
        groups[key].append(device)

    for key, fingers in groups.items():
        first = fingers[0]
        totals = dict.fromkeys(AREAS, 0.0)
        for finger in fingers:
            flipped = finger["d"] != first["d"]
            for area in AREAS:
                source = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}[area] if flipped else area
                totals[area] += value(finger["params"][source])
        width = value(first["params"]["w"]) * len(fingers)
        extra = " ".join(f"{k}={v}" for k, v in first["params"].items()
                         if k not in ("w", "l", "ng") + AREAS)
        out[slots[key]] = (f"{first['name']} {first['d']} {first['g']} {first['s']} {first['b']} "
                           f"{first['model']} w={width:.6g} l={first['params']['l']} ng={len(fingers)} "
                           + " ".join(f"{a}={totals[a]:.6g}" for a in AREAS)
                           + (f" {extra}" if extra else ""))
    if not any(line.lower().startswith(".subckt") for line in out):
        raise NetlistError("no .subckt in the extracted netlist")
    return "\n".join(out) + "\n", count, len(groups)


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        merged, before, after = merge(text)
    except NetlistError as error:
        raise SystemExit(f"merge_fingers: {argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} with the fingers of each transistor merged by layout/merge_fingers.py\n")
        handle.write(merged)
    print(f"{argv[1]}: {before} transistor fingers into {after} devices")


if __name__ == "__main__":
    main(sys.argv)

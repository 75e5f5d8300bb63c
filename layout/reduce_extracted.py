"""Reduces Magic's extracted netlist to the schematic's devices, keeping every parasitic capacitor.

Magic writes every finger of a transistor and every segment of a bent resistor as a device of its
own, which multiplies a block's PSP and r3_cmc instances and adds a node for each resistor bend.
Two reductions follow, as a parasitic extractor's device reduction does:
- Fingers in parallel (same model, gate, bulk, length and finger width, on the same pair of
  source and drain nets) become one device with ng fingers, the summed width and the summed
  junction areas and perimeters, as the kit's device takes them when its areas are given.
  Devices with every terminal on one net (dummies) are dropped.
- rsil segments in series, joined by a net that nothing else but capacitors touches, become one
  resistor of the summed length. A capacitor on an inner joint is split between the chain's two
  ends in proportion to the joint's place along the chain.
- A net that only capacitors touch (a resistor body, a piece of metal tied to nothing) is a
  floating conductor, which leaves ngspice's operating point singular there. It is taken out by
  the star-mesh transform, exact for capacitors: each pair of its neighbours i, j gets
  Ci * Cj / sum(C).
Every other line is written as it came.

usage: reduce_extracted.py EXTRACTED.spice OUT.spice
"""

import re
import sys
from collections import OrderedDict, defaultdict

MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos")
RESISTOR_MODELS = ("rsil",)
SCALE = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "": 1.0}
NUMBER = re.compile(r"^([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)([fpnum]?)$")
AREAS = ("as", "ad", "ps", "pd")
SWAPPED = {"as": "ad", "ad": "as", "ps": "pd", "pd": "ps"}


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


def parameters(tokens, line):
    params = {}
    for token in tokens:
        if "=" not in token:
            raise NetlistError(f"unexpected token {token!r} in {line!r}")
        key, text = token.split("=", 1)
        params[key.lower()] = text
    return params


def parse_device(line):
    """A transistor or resistor line as a dict, or None for any other line."""
    tokens = line.split()
    if not tokens or tokens[0][:1] not in "Xx":
        return None
    if len(tokens) >= 6 and tokens[5] in MOS_MODELS:
        params = parameters(tokens[6:], line)
        for key in ("w", "l") + AREAS:
            if key not in params:
                raise NetlistError(f"no {key} in {line!r}")
        if params.get("ng", "1") != "1" or params.get("m", "1") != "1":
            raise NetlistError(f"already merged or multiplied: {line!r}")
        return {"kind": "mos", "name": tokens[0], "nets": tokens[1:5], "model": tokens[5], "params": params}
    if len(tokens) >= 5 and tokens[4] in RESISTOR_MODELS:
        params = parameters(tokens[5:], line)
        for key in ("w", "l"):
            if key not in params:
                raise NetlistError(f"no {key} in {line!r}")
        if set(params) - {"w", "l"}:
            raise NetlistError(f"unexpected resistor parameter in {line!r}")
        return {"kind": "res", "name": tokens[0], "nets": tokens[1:4], "model": tokens[4], "params": params}
    return None


def parse_capacitor(line):
    tokens = line.split()
    if len(tokens) != 4 or tokens[0][:1] not in "Cc":
        raise NetlistError(f"unreadable capacitor {line!r}")
    return tokens[0], tokens[1], tokens[2], value(tokens[3])


def merge_fingers(devices):
    """Parallel fingers as one device each; returns (name, line) in the first finger's place."""
    groups = OrderedDict()
    for device in devices:
        drain, gate, source, bulk = device["nets"]
        if drain == gate == source == bulk:
            continue
        key = (device["model"], gate, bulk, frozenset((drain, source)),
               value(device["params"]["l"]), value(device["params"]["w"]))
        groups.setdefault(key, []).append(device)

    merged = {}
    for fingers in groups.values():
        first = fingers[0]
        totals = dict.fromkeys(AREAS, 0.0)
        for finger in fingers:
            flipped = finger["nets"][0] != first["nets"][0]
            for area in AREAS:
                totals[area] += value(finger["params"][SWAPPED[area] if flipped else area])
        width = value(first["params"]["w"]) * len(fingers)
        extra = " ".join(f"{k}={v}" for k, v in first["params"].items() if k not in ("w", "l", "ng") + AREAS)
        merged[first["name"]] = (f"{first['name']} {' '.join(first['nets'])} {first['model']} "
                                 f"w={width:.6g} l={first['params']['l']} ng={len(fingers)} "
                                 + " ".join(f"{a}={totals[a]:.6g}" for a in AREAS)
                                 + (f" {extra}" if extra else ""))
    return merged


def join_series(resistors, touched, ports):
    """Series chains of resistors as one each, and where each inner joint's capacitance goes.

    touched counts, for each net, the terminals of devices other than these resistors' ends.
    Returns ({first name: line}, {inner net: [(end net, share), ...]}, dropped names).
    """
    ends = defaultdict(list)
    for index, resistor in enumerate(resistors):
        for side in (0, 1):
            ends[resistor["nets"][side]].append((index, side))

    def inner(net):
        if net in ports or touched[net] or len(ends[net]) != 2:
            return False
        (a, _), (b, _) = ends[net]
        if a == b:
            return False
        first, second = resistors[a], resistors[b]
        return (first["nets"][2] == second["nets"][2] and first["model"] == second["model"]
                and value(first["params"]["w"]) == value(second["params"]["w"]))

    lines, shares, dropped, seen = {}, {}, set(), set()
    for start, resistor in enumerate(resistors):
        if start in seen:
            continue
        # walk back to the chain's outer end, then forward along it
        index, side = start, 0
        while inner(resistors[index]["nets"][side]):
            net = resistors[index]["nets"][side]
            index, entry = next(e for e in ends[net] if e[0] != index)
            side = 1 - entry
            if index == start:
                raise NetlistError(f"resistor loop through {resistor['name']}")
        chain, joints = [index], []
        near = resistors[index]["nets"][side]
        far_side = 1 - side
        while inner(resistors[chain[-1]]["nets"][far_side]):
            net = resistors[chain[-1]]["nets"][far_side]
            nxt, entry = next(e for e in ends[net] if e[0] != chain[-1])
            joints.append(net)
            chain.append(nxt)
            far_side = 1 - entry
        seen.update(chain)
        if len(chain) == 1:
            continue
        far = resistors[chain[-1]]["nets"][far_side]
        lengths = [value(resistors[i]["params"]["l"]) for i in chain]
        total = sum(lengths)
        along = 0.0
        for joint, length in zip(joints, lengths):
            along += length
            shares[joint] = [(near, 1 - along / total), (far, along / total)]
        first = resistors[chain[0]]
        lines[first["name"]] = (f"{first['name']} {near} {far} {first['nets'][2]} {first['model']} "
                                f"l={total:.6g} w={first['params']['w']}")
        dropped.update(resistors[i]["name"] for i in chain[1:])
    return lines, shares, dropped


def eliminate_floating(capacitors, ports, connected):
    """Capacitors with every net that only capacitors touch taken out by the star-mesh transform."""
    around = defaultdict(dict)
    for (a, b), farads in capacitors.items():
        around[a][b] = around[a].get(b, 0.0) + farads
        around[b][a] = around[b].get(a, 0.0) + farads
    floating = [net for net in around if net not in ports and not connected[net]]
    for net in floating:
        star = around.pop(net)
        for other in star:
            del around[other][net]
        total = sum(star.values())
        if total <= 0:
            raise NetlistError(f"floating net {net} with no capacitance")
        others = sorted(star)
        for i, a in enumerate(others):
            for b in others[i + 1:]:
                farads = star[a] * star[b] / total
                around[a][b] = around[a].get(b, 0.0) + farads
                around[b][a] = around[b].get(a, 0.0) + farads
    result = {}
    for a in around:
        for b, farads in around[a].items():
            if a < b:
                result[(a, b)] = farads
    return result


def reduce(text):
    """The reduced netlist, with the transistor and resistor counts before and after."""
    lines = logical_lines(text)
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        raise NetlistError("not exactly one .subckt in the extracted netlist")
    ports = set(subckt[0].split()[2:])

    devices = [parse_device(line) for line in lines]
    transistors = [d for d in devices if d and d["kind"] == "mos"]
    resistors = [d for d in devices if d and d["kind"] == "res"]

    touched = defaultdict(int)
    for line, device in zip(lines, devices):
        tokens = line.split()
        if device is None and tokens and tokens[0][:1] in "Xx":
            for net in tokens[1:]:
                if "=" in net:
                    break
                touched[net] += 1
        elif device and device["kind"] == "mos":
            for net in device["nets"]:
                touched[net] += 1
        elif device:
            touched[device["nets"][2]] += 1

    fingers = merge_fingers(transistors)
    series, shares, dropped = join_series(resistors, touched, ports)

    out = []
    capacitors = defaultdict(float)
    first_capacitor = None
    for line, device in zip(lines, devices):
        if device and device["kind"] == "mos":
            if device["name"] in fingers:
                out.append(fingers[device["name"]])
        elif device:
            if device["name"] not in dropped:
                out.append(series.get(device["name"], line))
        elif line[:1] in "Cc":
            name, a, b, farads = parse_capacitor(line)
            if first_capacitor is None:
                first_capacitor = len(out)
                out.append(None)
            for end_a, share_a in shares.get(a, [(a, 1.0)]):
                for end_b, share_b in shares.get(b, [(b, 1.0)]):
                    if end_a != end_b:
                        capacitors[tuple(sorted((end_a, end_b)))] += farads * share_a * share_b
        else:
            out.append(line)
    connected = defaultdict(int, touched)
    for resistor in resistors:
        for net in resistor["nets"][:2]:
            connected[net] += 1
    capacitors = eliminate_floating(capacitors, ports, connected)
    if first_capacitor is not None:
        out[first_capacitor:first_capacitor + 1] = [f"Cw{k} {a} {b} {farads:.6g}"
                                                    for k, ((a, b), farads) in enumerate(capacitors.items())]
    counts = (len(transistors), len(fingers), len(resistors), len(resistors) - len(dropped))
    return "\n".join(out) + "\n", counts


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        reduced, counts = reduce(text)
    except NetlistError as error:
        raise SystemExit(f"reduce_extracted: {argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} reduced by layout/reduce_extracted.py\n")
        handle.write(reduced)
    print("{}: {} transistor fingers into {} devices, {} resistor segments into {}".format(argv[1], *counts))


if __name__ == "__main__":
    main(sys.argv)

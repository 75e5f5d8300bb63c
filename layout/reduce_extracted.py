"""Reduces Magic's extracted netlist to the schematic's devices, keeping the parasitic capacitance.

Magic writes every finger of a transistor as a device of its own, which multiplies a block's PSP
instances. Fingers in parallel (same model, gate, bulk, length and finger width, on the same pair
of source and drain nets) become one device with ng fingers, the summed width and the summed
junction areas and perimeters, as the kit's device takes them when its areas are given. Devices
with every terminal on one net (dummies) are dropped.

Every rsil strip is kept as Magic writes it, one instance a strip, with the joints of a chain kept
as nets. Each strip of a drawn chain has its own pair of contact heads, and the kit's model adds
their resistance once an instance, so a chain joined into one long strip loses it: with the kit
model one 0.5 x 28 um strip is 394.9 ohm at tt, 25 of them 9,873 ohm and one 700 um strip
9,441 ohm. The heads' resistance does not follow the sheet resistance over the corners, so no
single strip length would reproduce the chain at every corner.

Magic gives each strip's body a net of its own, which only capacitors touch. A floating net that
couples to both end nets of a strip is taken for that strip's body (find_bodies says which strip
where several qualify), and its capacitors are handled in two ways:
- The one to the strip's body terminal (vss) is dropped. The kit's rsil already carries this
  capacitance from the strip to its body terminal (2.77 fF for a 0.5 x 28 um strip, where Magic
  finds 2.49 fF), so keeping both would count it twice.
- Every other one (to the neighbouring strips' bodies, to wires above) is split in halves onto
  the strip's two end nets, as the kit's model places its own body capacitance. A half that lands
  on both plates of one net (a strip's own head, or a joint that two neighbours share) is shorted
  and dropped.
The heads' capacitance stays as Magic extracts it on the end nets. The kit's model counts part of
it as well, 0.40 fF a strip that its postsim option would take out, but postsim also removes the
head resistance, which a capacitance-only extraction does not add back, so it stays at 0.

Any other net that only capacitors touch (a piece of metal tied to nothing) is a floating
conductor, which leaves ngspice's operating point singular there. It is taken out by the
star-mesh transform, exact for capacitors: each pair of its neighbours i, j gets Ci * Cj / sum(C).
The 1e15 ohm tie to ground that signoff's extraction adds on a floating net goes with the net.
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


def eliminate_floating(capacitors, ports, connected):
    """Capacitors with every net that only capacitors touch taken out by the star-mesh transform,
    and the nets taken out."""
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
    return result, set(floating)


def find_bodies(capacitors, resistors, ports, connected):
    """{floating net: resistor} for each floating net that couples to both end nets of a strip.

    A body abuts its own strip's heads, so where more than one strip qualifies (a body under a
    wire to a neighbour's end), the strip with more of its ends seen and then the stronger weaker
    coupling of the two is taken. An end on the strip's body terminal net counts as unseen, since
    the body's capacitance to that net is its area's.
    """
    coupling = defaultdict(dict)
    for a, b, farads in capacitors:
        coupling[a][b] = coupling[a].get(b, 0.0) + farads
        coupling[b][a] = coupling[b].get(a, 0.0) + farads
    bodies, owned = {}, set()
    for net, around in coupling.items():
        if net in ports or connected[net]:
            continue
        scores = []
        for resistor in resistors:
            ends = resistor["nets"][:2]
            if not all(end in around for end in ends):
                continue
            seen = [around[end] for end in ends if end != resistor["nets"][2]]
            scores.append(((len(seen), min(seen, default=0.0)), resistor))
        if not scores:
            continue
        best = max(score for score, _ in scores)
        owners = [resistor for score, resistor in scores if score == best]
        if len(owners) > 1:
            names = ", ".join(r["name"] for r in owners)
            raise NetlistError(f"floating net {net} lies alike beside the ends of {names}")
        if owners[0]["name"] in owned:
            raise NetlistError(f"second body net {net} for {owners[0]['name']}")
        owned.add(owners[0]["name"])
        bodies[net] = owners[0]
    return bodies


def floating_tie(line):
    """The net of a line like "Rfloat3 net_7 0 1e15", which signoff's extraction adds on every
    floating net, or None for any other line."""
    tokens = line.split()
    if len(tokens) != 4 or tokens[0][:1] not in "Rr" or tokens[2] != "0":
        return None
    return tokens[1] if value(tokens[3]) >= 1e12 else None


def reduce(text):
    """The reduced netlist, the device counts and the capacitance ledger in farads.

    counts: transistor fingers, transistors written, rsil strips, body nets found.
    ledger: extracted, written, body_terminal (left to the kit's rsil), shorted.
    """
    lines = logical_lines(text)
    subckt = [line for line in lines if line.lower().startswith(".subckt")]
    if len(subckt) != 1:
        raise NetlistError("not exactly one .subckt in the extracted netlist")
    ports = set(subckt[0].split()[2:])

    devices = [parse_device(line) for line in lines]
    transistors = [d for d in devices if d and d["kind"] == "mos"]
    resistors = [d for d in devices if d and d["kind"] == "res"]

    connected = defaultdict(int)
    for line, device in zip(lines, devices):
        tokens = line.split()
        if device:
            nets = device["nets"]
        elif tokens and tokens[0][:1] in "Rr" and not floating_tie(line):
            nets = tokens[1:3]
        elif tokens and tokens[0][:1] in "Xx":
            nets = []
            for net in tokens[1:]:
                if "=" in net:
                    break
                nets.append(net)
        else:
            continue
        for net in nets:
            connected[net] += 1

    fingers = merge_fingers(transistors)

    out, extracted = [], []
    first_capacitor = None
    for line, device in zip(lines, devices):
        if device and device["kind"] == "mos":
            if device["name"] in fingers:
                out.append(fingers[device["name"]])
        elif device:
            out.append(line)
        elif line[:1] in "Cc":
            _, a, b, farads = parse_capacitor(line)
            extracted.append((a, b, farads))
            if first_capacitor is None:
                first_capacitor = len(out)
                out.append(None)
        else:
            out.append(line)

    # body capacitance: to the body terminal left to the kit, the rest onto the strip's ends
    bodies = find_bodies(extracted, resistors, ports, connected)
    halves = {net: [(r["nets"][0], 0.5), (r["nets"][1], 0.5)] for net, r in bodies.items()}
    ledger = {"extracted": sum(f for _, _, f in extracted), "body_terminal": 0.0, "shorted": 0.0}
    capacitors = defaultdict(float)
    for a, b, farads in extracted:
        if (a in bodies and b == bodies[a]["nets"][2]) or (b in bodies and a == bodies[b]["nets"][2]):
            ledger["body_terminal"] += farads
            continue
        for end_a, share_a in halves.get(a, [(a, 1.0)]):
            for end_b, share_b in halves.get(b, [(b, 1.0)]):
                piece = farads * share_a * share_b
                if end_a == end_b:
                    ledger["shorted"] += piece
                else:
                    capacitors[tuple(sorted((end_a, end_b)))] += piece

    capacitors, meshed = eliminate_floating(capacitors, ports, connected)
    ledger["written"] = sum(capacitors.values())
    out = [line for line in out if line is None or floating_tie(line) not in set(bodies) | meshed]
    if first_capacitor is not None:
        out[first_capacitor:first_capacitor + 1] = [f"Cw{k} {a} {b} {farads:.6g}"
                                                    for k, ((a, b), farads) in enumerate(capacitors.items())]
    counts = (len(transistors), len(fingers), len(resistors), len(bodies))
    return "\n".join(out) + "\n", counts, ledger


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__.strip().splitlines()[-1])
    with open(argv[1]) as handle:
        text = handle.read()
    try:
        reduced, counts, ledger = reduce(text)
    except NetlistError as error:
        raise SystemExit(f"reduce_extracted: {argv[1]}: {error}")
    with open(argv[2], "w") as handle:
        handle.write(f"* {argv[1]} reduced by layout/reduce_extracted.py\n")
        handle.write(reduced)
    femto = {key: farads * 1e15 for key, farads in ledger.items()}
    print("{}: {} transistor fingers into {} devices, {} rsil strips with {} body nets".format(argv[1], *counts))
    print("{}: {extracted:.1f} fF of wire capacitance extracted, {body_terminal:.1f} fF from strip bodies to "
          "their body terminal left to the kit's rsil, {shorted:.1f} fF shorted, {written:.1f} fF written"
          .format(argv[1], **femto))


if __name__ == "__main__":
    main(sys.argv)

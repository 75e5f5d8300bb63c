"""Measurements of the strobe delay bench: code sweep, clock split and pulse widths."""

import re
from pathlib import Path
from typing import NamedTuple

import numpy as np

from measure import MeasureError, crossings, read_wrdata
from measure.waves import finite_values


class Steps(NamedTuple):
    range: float      # delay at the last code less delay at the first, s
    largest: float    # largest step between adjacent codes, s
    smallest: float   # smallest step, negative where the delay falls, s
    largest_code: int  # the code that the largest step arrives at


class Load(NamedTuple):
    """Where a select bit's load hangs on the line."""

    fraction: float   # of the way along the inverter chain, 0 at the input
    inverted: bool    # the node is in antiphase with the line input


class StrobeEdges(NamedTuple):
    """Mid-rail crossings (s) of the line input and both sampler clocks."""

    in_rise: np.ndarray
    in_fall: np.ndarray
    clke_rise: np.ndarray
    clke_fall: np.ndarray
    clko_rise: np.ndarray
    clko_fall: np.ndarray


def strobe_edges(waves, vdd):
    """Edges of v(in), v(clke) and v(clko) in Waves read from the bench's wrdata file."""
    if not vdd > 0:
        raise MeasureError("supply must be positive")
    found = []
    for name in ("v(in)", "v(clke)", "v(clko)"):
        v = waves.vector(name)
        found += [crossings(waves.time, v, vdd / 2, "rising"),
                  crossings(waves.time, v, vdd / 2, "falling")]
    return StrobeEdges(*found)


def read_waves(path, names=None):
    """read_wrdata of a bench file, after dropping a repeated time point.

    ngspice can write the final time point twice when the stop time falls on a step, and
    the reader refuses time that does not increase. Only a row whose time exactly repeats
    the row before it is dropped; time that runs backwards still fails.
    """
    path = Path(path)
    if path.is_file():
        lines = path.read_text().splitlines()
        kept, previous = [], None
        for line in lines:
            first = line.split()[0] if line.split() else None
            if first is not None and first == previous:
                kept.pop()
            kept.append(line)
            previous = first
        if len(kept) != len(lines):
            path.write_text("\n".join(kept) + "\n")
    return read_wrdata(path, names)


def read_strobe(path, vdd):
    """strobe_edges of a wrdata file, which must name its vectors."""
    return strobe_edges(read_waves(path, names=["v(in)", "v(clke)", "v(clko)"]), vdd)


def paired_delays(start, end, count=None):
    """Delay from each of the last `count` edges of `start` to the matching edge of `end`.

    Edges are matched from the end, so the strobe must stop and drain before the run
    ends. A pulse that the line loses or distorts at start-up then shifts nothing. With
    count None both lists must hold the same number of edges.
    """
    start = finite_values(start, "start edges")
    end = finite_values(end, "end edges")
    if count is None:
        if start.size != end.size:
            raise MeasureError(f"{start.size} edges in but {end.size} out")
        count = start.size
    if count < 1 or count > min(start.size, end.size):
        raise MeasureError(f"{count} delays asked of {start.size} edges in and {end.size} out")
    delay = end[end.size - count:] - start[start.size - count:]
    if np.any(delay <= 0):
        index = int(np.argmax(delay <= 0))
        raise MeasureError(f"an output edge precedes its input edge (index {index})")
    return delay


def code_steps(delays):
    """Range and the extreme steps of a delay table indexed by code."""
    delays = finite_values(delays, "delay table", least=2)
    steps = np.diff(delays)
    worst = int(np.argmax(steps))
    return Steps(float(delays[-1] - delays[0]), float(steps[worst]), float(steps.min()), worst + 1)


def duty_errors(rise, fall, period):
    """High time less half the period for each rising edge that a falling edge follows."""
    rise = finite_values(rise, "rising edges")
    fall = finite_values(fall, "falling edges")
    if not period > 0:
        raise MeasureError("period must be positive")
    after = np.searchsorted(fall, rise, side="right")
    keep = after < fall.size
    if not np.any(keep):
        raise MeasureError("no falling edge follows a rising edge")
    return fall[after[keep]] - rise[keep] - period / 2


def antiphase_skew(edges):
    """Per strobe period, clko falling less clke rising and clko rising less clke falling (s).

    clko starts high, so its k-th falling edge belongs to clke's k-th rising edge.
    """
    pairs = []
    for odd, even in ((edges.clko_fall, edges.clke_rise), (edges.clko_rise, edges.clke_fall)):
        odd = finite_values(odd, "clko edges")
        even = finite_values(even, "clke edges")
        if odd.size != even.size:
            raise MeasureError(f"{even.size} clke edges but {odd.size} clko edges")
        pairs.append(odd - even)
    return tuple(pairs)


def narrowest_pulse(rise, fall):
    """Narrowest high or low pulse (s) between alternating crossings of one signal."""
    rise = finite_values(rise, "rising edges", least=0)
    fall = finite_values(fall, "falling edges", least=0)
    edges = np.concatenate((rise, fall))
    if edges.size < 2:
        raise MeasureError("a pulse needs two edges")
    order = np.argsort(edges, kind="stable")
    kinds = np.concatenate((np.ones(rise.size), np.zeros(fall.size)))[order]
    if np.any(kinds[1:] == kinds[:-1]):
        raise MeasureError("rising and falling edges do not alternate")
    return float(np.diff(edges[order]).min())


# Position of each switched load along the line

_DEVICE = re.compile(r"^\s*(x\S+)\s+(.*)$", re.IGNORECASE)


def _subckt_devices(netlist, name):
    """Instance lines of one .subckt, continuation lines joined, as (instance, nets, model)."""
    joined = []
    for line in netlist.splitlines():
        stripped = line.split("$")[0].rstrip()
        if stripped.lstrip().startswith("+") and joined:
            joined[-1] += " " + stripped.lstrip()[1:]
        elif stripped.strip() and not stripped.lstrip().startswith("*"):
            joined.append(stripped.strip())
    body, ports, inside = [], None, False
    for line in joined:
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name:
            ports, inside = [w.lower() for w in words[2:]], True
        elif words[0].lower().startswith(".ends") and inside:
            break
        elif inside:
            match = _DEVICE.match(line)
            if match:
                tokens = [w.lower() for w in match.group(2).split() if "=" not in w]
                body.append((match.group(1).lower(), tokens[:-1], tokens[-1]))
    if ports is None:
        raise MeasureError(f"no .subckt {name} in the netlist")
    return ports, body


def load_positions(netlist, name="dly_line", first="in", supplies=("vdd", "vss")):
    """Load of each select bit: how far along the inverter chain it hangs, and on which phase.

    The chain is traced from `first` through devices whose gate is the current node and
    whose source is a supply. A select bit's load is the MOS switch that it gates, found
    either on a chain node itself or through a capacitor from the switch to a chain node.
    Returns {bit: Load}, where fraction 0 is the line input and 1 its last stage.
    """
    ports, devices = _subckt_devices(netlist, name)
    mos = [(inst, nets) for inst, nets, model in devices if "mos" in model and len(nets) == 4]
    caps = [(inst, nets) for inst, nets, model in devices if "cap" in model and len(nets) >= 2]

    chain, node = [first], first
    while True:
        nxt = {d for _, (d, g, s, _b) in mos if g == node and s in supplies and d != node}
        if len(nxt) != 1:
            break
        node = nxt.pop()
        if node in chain:
            break
        chain.append(node)
    if len(chain) < 3:
        raise MeasureError("no inverter chain found in the delay line")
    index = {net: k for k, net in enumerate(chain)}
    stages = len(chain) - 1

    positions = {}
    for net in ports:
        bit = re.fullmatch(r"sel(\d+)", net)
        if not bit:
            continue
        switches = [(d, s) for _, (d, g, s, _b) in mos if g == net]
        if len(switches) != 1:
            raise MeasureError(f"{net} gates {len(switches)} devices, expected one switch")
        ends = [end for end in switches[0] if end not in supplies]
        hangs = [end for end in ends if end in index]
        for end in ends:
            hangs += [other for _, nets in caps if end in nets[:2]
                      for other in nets[:2] if other != end and other in index]
        if len(set(hangs)) != 1:
            raise MeasureError(f"load of {net} is on no single chain node")
        stage = index[hangs[0]]
        positions[int(bit.group(1))] = Load(stage / stages, stage % 2 == 1)
    if not positions:
        raise MeasureError("the delay line has no select ports")
    return positions

"""Setup margins of the receive path's retiming: a data edge against the edge that captures it."""

from typing import NamedTuple

import numpy as np

from .crossings import crossings
from .waves import MeasureError

SIDES = ("even", "odd")
RETIMING_FIGURES = ("even_latch_setup_ps", "odd_latch_setup_ps", "latch_setup_ps", "even_shift_setup_ps",
                    "odd_shift_setup_ps", "shift_setup_ps", "even_load_shift_gap_ps", "odd_load_shift_gap_ps")


def _edges(times, label):
    times = np.asarray(times, dtype=float)
    if times.ndim != 1 or times.size == 0:
        raise MeasureError(f"no {label} edge")
    if not np.all(np.isfinite(times)):
        raise MeasureError(f"{label} edge times hold NaN or infinity")
    if np.any(np.diff(times) <= 0):
        raise MeasureError(f"{label} edges are not in time order")
    return times


def setup_margins(launch, capture, data, guard):
    """Time (s) from each data edge to the edge that must capture it, negative where it comes late.

    A data edge belongs to the latest launch edge at or before it, and the capturing edge is the
    first capture edge more than guard after that launch. The guard keeps a capture edge that
    falls together with the launch (clko falling as clke rises) from being taken, and it keeps a
    late data edge paired with its own capture edge and not the one after.
    """
    launch = _edges(launch, "launch")
    capture = _edges(capture, "capture")
    data = _edges(data, "data")
    if not guard > 0:
        raise ValueError(f"guard {guard} is not positive")

    index = np.searchsorted(launch, data, side="right") - 1
    if np.any(index < 0):
        raise MeasureError(f"a data edge at {data[index < 0][0]:.4g} s comes before every launch edge")
    owner = launch[index]
    captured = np.searchsorted(capture, owner + guard, side="right")
    if np.any(captured >= capture.size):
        late = data[captured >= capture.size][0]
        raise MeasureError(f"the data edge at {late:.4g} s has no capture edge after it")
    return capture[captured] - data


def worst_margin(margins):
    """The least margin (s) over a set of named runs of margins, and the name it came from."""
    if not margins:
        raise MeasureError("no margins to compare")
    least = {}
    for name, values in margins.items():
        values = np.asarray(values, dtype=float)
        if values.size == 0:
            raise MeasureError(f"{name}: no data edge measured")
        if not np.all(np.isfinite(values)):
            raise MeasureError(f"{name}: margins hold NaN or infinity")
        least[name] = float(values.min())
    name = min(least, key=least.get)
    return name, least[name]


class RetimingNodes(NamedTuple):
    """Vector names of one DQ bit's retiming path, each a dict by side, "even" and "odd"."""
    sampler: dict
    latch_clock: dict
    latched: dict
    shift: dict
    load: dict

    @classmethod
    def of(cls, prefix):
        """The nodes of a dq_rx_retime instance whose path is prefix (such as "xrxv.xretime")."""
        sample = f"{prefix}.xsample"
        return cls(sampler={"even": f"v({sample}.se)", "odd": f"v({sample}.so)"},
                   latch_clock={"even": f"v({sample}.xle.clk_d)", "odd": f"v({sample}.xlo.clk_d)"},
                   latched={"even": f"v({prefix}.latched_even)", "odd": f"v({prefix}.latched_odd)"},
                   shift={"even": f"v({prefix}.xde.shift_clk)", "odd": f"v({prefix}.xdo.shift_clk)"},
                   load={"even": f"v({prefix}.xde.load_clk)", "odd": f"v({prefix}.xdo.load_clk)"})

    def names(self):
        return [name for group in self for name in group.values()]


def retiming_figures(waves, nodes, vdd, start, stop, period):
    """Setup margins (ps) of both retiming latches and both deserialisers' first flip-flops.

    The even bit leaves its sampler on clke rising and the odd bit on clko rising, and both leave
    their latches when clko opens them. A latch closes on its delayed clock clk_d falling, and a
    deserialiser takes its bit on its own shift clock rising. Data edges between start and stop
    (s) are measured. The parallel register's load edge and the nearest shift edge are printed
    too, because the word framing hangs on their order and they come within tens of ps of each
    other at the slow corners.
    """
    t = waves.time

    def edges(name, kind):
        return crossings(t, waves.vector(name), vdd / 2, kind)

    def inside(times):
        return times[(times > start) & (times < stop)]

    guard = period / 4
    launch = {"even": edges("v(clke)", "rising"), "odd": edges("v(clko)", "rising")}
    latch = {side: setup_margins(launch[side], edges(nodes.latch_clock[side], "falling"),
                                 inside(edges(nodes.sampler[side], "both")), guard)
             for side in SIDES}
    shift = {side: setup_margins(launch["odd"], edges(nodes.shift[side], "rising"),
                                 inside(edges(nodes.latched[side], "both")), guard)
             for side in SIDES}

    figures = {}
    for stage, margins in (("latch", latch), ("shift", shift)):
        for side in SIDES:
            figures[f"{side}_{stage}_setup_ps"] = float(margins[side].min()) * 1e12
        figures[f"{stage}_setup_ps"] = worst_margin(margins)[1] * 1e12
    for side in SIDES:
        gap = load_shift_gap(edges(nodes.shift[side], "rising"), inside(edges(nodes.load[side], "rising")))
        figures[f"{side}_load_shift_gap_ps"] = gap * 1e12
    return figures


def load_shift_gap(shifts, loads):
    """Least time (s) between a load edge and the shift edge nearest to it, before or after."""
    shifts = _edges(shifts, "shift")
    loads = _edges(loads, "load")
    after = np.searchsorted(shifts, loads)
    gaps = []
    for load, index in zip(loads, after):
        if index > 0:
            gaps.append(load - shifts[index - 1])
        if index < shifts.size:
            gaps.append(shifts[index] - load)
    return float(min(gaps))


def load_margins(loads, outputs):
    """Setup and hold (s) of the parallel register against the shift register's output edges.

    For each load edge, setup is the time since the latest output edge before it and hold the
    time to the first output edge after it; the least of each over the loads is returned.
    """
    loads = _edges(loads, "load")
    outputs = np.unique(np.asarray(outputs, dtype=float))
    outputs = _edges(outputs, "shift register output")
    after = np.searchsorted(outputs, loads)
    if np.any(after == 0):
        raise MeasureError("a load edge comes before every shift register output edge")
    if np.any(after == outputs.size):
        raise MeasureError("a load edge comes after every shift register output edge")
    return float(np.min(loads - outputs[after - 1])), float(np.min(outputs[after] - loads))

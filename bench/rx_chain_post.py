#!/usr/bin/env python3
"""Figures of the receive chain bench from the waveforms that bench/rx_chain.sp writes."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

from measure import (MeasureError, align, crossings, interleave_words, read_wrdata,  # noqa: E402
                     sample_at_edges)
from measure.retiming import RetimingNodes, load_margins, retiming_figures  # noqa: E402

UI = 500e-12
CLK4_PERIOD = 8 * UI
STROBE_PERIOD = 2 * UI

# One period of the bits at the sampler inputs
PATTERN = (1, 0, 0, 1, 1, 1, 0, 1, 0, 0, 0, 1, 0, 1, 1, 0)

# Divider reset, deserialiser fill and the first parallel load
SETTLED = 12e-9
LEAST_BITS = 48

WORDS = ["v(qe3)", "v(qe2)", "v(qe1)", "v(qe0)", "v(qo3)", "v(qo2)", "v(qo1)", "v(qo0)"]
NODES = RetimingNodes.of("xretime")
STAGES = {side: [f"v(xretime.{deser}.shift{stage})" for stage in range(1, 5)]
          for side, deser in (("even", "xde"), ("odd", "xdo"))}
NAMES = ["v(strobe)", "v(clke)", "v(clko)", "v(clk4)", *WORDS, *NODES.names(),
         *STAGES["even"], *STAGES["odd"]]


def delays_after(clock, events):
    """For each event, the time (s) since the latest clock edge before it."""
    clock = np.asarray(clock, dtype=float)
    events = np.asarray(events, dtype=float)
    if clock.ndim != 1 or clock.size == 0:
        raise MeasureError("no clock edge")
    if events.ndim != 1 or events.size == 0:
        raise MeasureError("no output edge")
    if not (np.all(np.isfinite(clock)) and np.all(np.isfinite(events))):
        raise MeasureError("edge times hold NaN or infinity")
    if np.any(np.diff(clock) <= 0):
        raise MeasureError("clock edges are not in time order")
    index = np.searchsorted(clock, events, side="right") - 1
    if np.any(index < 0):
        raise MeasureError("an output edge comes before every clock edge")
    return events - clock[index]


def chain_figures(waves, vdd):
    """Bit errors through both deserialisers and the samplers' clock-to-output times."""
    t = waves.time
    words = sample_at_edges(t, waves.vector("v(clk4)"), [waves.vector(name) for name in WORDS], vdd,
                            delay=CLK4_PERIOD / 2, t_start=SETTLED)
    received = interleave_words(words[:, :4], words[:, 4:], first="even", oldest="q0")
    if received.size < LEAST_BITS:
        raise MeasureError(f"only {received.size} bits reached the deserialisers' outputs")
    result = align(received, PATTERN, periodic=True)

    figures = {"bit_errors": result.errors, "bits_compared": result.compared}
    late = {}
    for side, clock in (("even", "v(clke)"), ("odd", "v(clko)")):
        edges = crossings(t, waves.vector(clock), vdd / 2, "rising")
        output = crossings(t, waves.vector(NODES.sampler[side]), vdd / 2, "both")
        late[side] = delays_after(edges[edges > SETTLED - 2 * UI], output[output > SETTLED])
        figures[f"{side}_decision_ps"] = float(late[side].max()) * 1e12
    figures["decision_ps"] = max(figures["even_decision_ps"], figures["odd_decision_ps"])

    strobe = crossings(t, waves.vector("v(strobe)"), vdd / 2, "rising")
    clke = crossings(t, waves.vector("v(clke)"), vdd / 2, "rising")
    figures["clke_delay_ps"] = float(np.median(delays_after(strobe, clke[clke > SETTLED]))) * 1e12
    stop = t[-1] - 1.5 * STROBE_PERIOD
    figures.update(retiming_figures(waves, NODES, vdd, SETTLED, stop, STROBE_PERIOD))

    # parallel register against the shift register's outputs
    for side in ("even", "odd"):
        loads = crossings(t, waves.vector(NODES.load[side]), vdd / 2, "rising")
        outputs = np.concatenate([crossings(t, waves.vector(name), vdd / 2, "both") for name in STAGES[side]])
        setup, hold = load_margins(loads[(loads > SETTLED) & (loads < stop)], outputs)
        figures[f"{side}_load_setup_ps"] = setup * 1e12
        figures[f"{side}_load_hold_ps"] = hold * 1e12
    return figures


def main():
    try:
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        raise MeasureError(f"not started by signoff: {error}") from None
    waves = read_wrdata(folder / "rx_chain.txt", names=NAMES)
    for name, value in chain_figures(waves, vdd).items():
        print(f"{name} = {value:.6g}")


if __name__ == "__main__":
    try:
        main()
    except MeasureError as error:
        print(f"rx_chain: {error}", file=sys.stderr)
        sys.exit(1)

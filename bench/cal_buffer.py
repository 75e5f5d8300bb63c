#!/usr/bin/env python3
"""Calibration buffer bench: loop gain and phase margin of rx_vddr's vcal buffer."""

import os
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import loop  # noqa: E402
import spice_run  # noqa: E402
from measure.receiver import parse_values  # noqa: E402

BENCH = Path(__file__).resolve().parent
STATES = ("full", "idle")

# The buffer's loop opens at the gate of its pair's feedback device, found in the configured
# rx_vddr by its nets as the loop bench finds the regulator's. The deck's instance names the ports
# in this order.
PORTS = ["vref", "vcal", "ibias", "vddr", "nbias", "pbias", "en", "vdd", "vss"]


def loop_cell(text):
    """rx_vddr as rx_vddr_loop, with the buffer pair's feedback gate on a port vcal_loop after vss."""
    cell, ports = loop.broken_loop(text, gate="vcal", terminal="ctail", new_gate="vcal_loop")
    if ports != PORTS:
        raise ValueError(f"rx_vddr's ports are {' '.join(ports)}, the deck expects {' '.join(PORTS)}")
    return cell


def main():
    try:
        corner = spice_run.Corner()
        (corner.folder / "corner.sp").write_text(f"* corner and cells\n.include {corner.header}\n"
                                                 f".include {corner.netlist}\n")
        (corner.folder / "rx_vddr_loop.sp").write_text(loop_cell(corner.netlist.read_text()))
        deck = corner.folder / "cal_buffer.sp"
        shutil.copyfile(BENCH / "cal_buffer.sp", deck)
        cpu = spice_run.run(deck, corner.folder)
        log = deck.with_suffix(".log").read_text(errors="replace")
        names = [f"{name}_{state}" for state in STATES
                 for name in ("dc_gain_db", "crossover", "phase_margin", "vcal_offset_mv", "pair_gate_v")]
        values = parse_values(log, names)
    except (spice_run.SimulationError, ValueError, OSError) as error:
        print(f"cal_buffer bench: {error}", file=sys.stderr)
        sys.exit(1)
    for state in STATES:
        values[f"crossover_mhz_{state}"] = values.pop(f"crossover_{state}") / 1e6
        values[f"phase_margin_deg_{state}"] = values.pop(f"phase_margin_{state}")
    values["phase_margin_deg"] = min(values[f"phase_margin_deg_{state}"] for state in STATES)
    values["cpu_s"] = cpu
    for name, value in values.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

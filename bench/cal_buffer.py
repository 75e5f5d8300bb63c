#!/usr/bin/env python3
"""Calibration buffer bench: loop gain and phase margin of rx_vddr's vcal buffer."""

import os
import re
import shutil
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
from measure.receiver import parse_values  # noqa: E402

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
STATES = ("full", "idle")

# The pair's feedback gate is the one place where the loop can be opened, so the bench takes the
# schematic of rx_vddr and gives that gate a port of its own. The extracted cell has no device
# names to find it by.
FEEDBACK = re.compile(r"^(XMC1 \S+ )vcal( )", re.M)
PORTS = ".subckt rx_vddr vref vcal "


def loop_cell(text):
    """rx_vddr as rx_vddr_loop, with XMC1's gate on a new port vcal_loop after vcal."""
    if text.count(PORTS) != 1:
        raise ValueError("rx_vddr's port line does not start with vref vcal")
    opened, count = FEEDBACK.subn(r"\1vcal_loop\2", text)
    if count != 1:
        raise ValueError(f"XMC1's gate on vcal found {count} times, expected once")
    opened = opened.replace(PORTS, ".subckt rx_vddr_loop vref vcal vcal_loop ")
    return opened.replace(".ends rx_vddr", ".ends rx_vddr_loop")


def main():
    try:
        corner = spice_run.Corner()
        (corner.folder / "corner.sp").write_text(f"* corner and cells\n.include {corner.header}\n"
                                                 f".include {corner.netlist}\n")
        (corner.folder / "rx_vddr_loop.sp").write_text(loop_cell((ROOT / "spice/rx_vddr.sp").read_text()))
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

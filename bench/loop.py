"""Loop bench: the VDDR loop's gain and margins in mission idle and calibration, supply rejection, supply and load steps."""

import re
import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice_run  # noqa: E402
from measure import loop as measure  # noqa: E402
from measure import read_wrdata  # noqa: E402
from measure.receiver import parse_values  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

BENCH = Path(__file__).resolve().parent

# rx_vddr's ports and the bench nets they take; a port missing here stops the bench
REGULATOR_NETS = {"vref": "vref", "vcal": "vcal", "ibias": "ibias", "vddr": "vddr", "nbias": "nbias",
                  "pbias": "pbias", "en": "en", "vdd": "vdd", "vss": "0"}

# The loop is broken at the gate of the error amplifier's input device (the NMOS on vlt whose
# source is the tail), which leaves the replica's own load on vlt in place.
REPLICA = "vlt"
AMPLIFIER_INPUT = "amp_in"
TAIL = "tail"
LOOP_CELL = "rx_vddr_loop"

DATA_BITS = 8
UI = 500e-12
RAMP = 55e-12 / 0.6  # the driver's 20-80 % edge of 55 ps as a linear ramp
SUPPLY_STEP = 0.05
SUPPLY_EDGE = 100e-12
LOAD_STEP = 100e-6
LOAD_EDGE = 100e-12

# Timeline (s), with the stop time written in loop.sp. VDD steps up and back down with the byte
# at rest, then every bit starts toggling as VDDR takes a 100 uA load step. The loop settles in
# about 30 ns there, so the step comes with the toggling rather than after it.
STEP_UP = 1e-9
STEP_DOWN = 11e-9
TOGGLE = 21e-9
LOAD_AT = TOGGLE
STOP = 70e-9
SUPPLY_WINDOWS = ((STEP_UP, STEP_DOWN), (STEP_DOWN, TOGGLE))

# Settling: VDDR averaged over a strobe period, within a tenth of the peak deviation of its final
# mean over the last 4 ns. VDDR still creeps up at the end of the run, so the slope over the last
# 10 ns is printed beside it.
SETTLE_SHARE = 0.1
SETTLE_SPAN = 1e-9
FINAL_SPAN = 4e-9
TAIL_SPAN = 10e-9

STATES = ("idle", "toggle", "cal")
REJECTION_AT = {"dc": 1.0, "1meg": 1e6, "10meg": 1e7, "100meg": 1e8, "1g": 1e9}


def fail(message):
    print(f"loop bench: {message}", file=sys.stderr)
    sys.exit(1)


def subcircuit(text, name):
    """The lines of one subcircuit, continuation lines joined, from .subckt to .ends."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    start = [k for k, line in enumerate(lines)
             if line.lower().split()[:2] == [".subckt", name]]
    if len(start) != 1:
        raise ValueError(f"{len(start)} definitions of {name} in the netlist")
    for k in range(start[0] + 1, len(lines)):
        if lines[k].lower().startswith(".ends"):
            return lines[start[0]:k + 1]
    raise ValueError(f"{name} has no .ends")


def broken_loop(text, gate=REPLICA, terminal=TAIL, new_gate=AMPLIFIER_INPUT, cell=LOOP_CELL):
    """A copy of rx_vddr as `cell`, with one NMOS's gate moved from `gate` to a port of its own.

    The device is the one NMOS whose gate is on `gate` with `terminal` on its source or drain, found
    by its nets, since the extracted cell has no device names. The copy's ports are the original's,
    then `gate` if it is not a port already, then `new_gate`. Returns the copy and the original's
    port list.
    """
    lines = subcircuit(text, "rx_vddr")
    ports = lines[0].split()[2:]
    if new_gate in ports:
        raise ValueError(f"rx_vddr already has a port {new_gate}")
    found = []
    for k, line in enumerate(lines[1:-1], start=1):
        fields = line.split()
        if len(fields) > 5 and fields[0][0].lower() == "x" and fields[5] == "sg13_lv_nmos" \
                and fields[2] == gate and terminal in (fields[1], fields[3]):
            fields[2] = new_gate
            lines[k] = " ".join(fields)
            found.append(fields[0])
    if len(found) != 1:
        raise ValueError(f"{len(found)} loop input devices (NMOS, gate {gate}, source {terminal})")
    lines[0] = " ".join([".subckt", cell] + ports + ([] if gate in ports else [gate]) + [new_gate])
    lines[-1] = f".ends {cell}"
    return "\n".join(lines) + "\n", ports


def regulator(ports):
    unknown = [port for port in ports if port not in REGULATOR_NETS]
    if unknown:
        raise ValueError(f"rx_vddr port {', '.join(unknown)} has no bench net")
    nets = [REGULATOR_NETS[port] for port in ports] + [REPLICA, AMPLIFIER_INPUT]
    return f"xv {' '.join(nets)} {LOOP_CELL}"


def pwl(name, node, points, dc):
    text = " ".join(f"{t:.6e} {v:.6g}" for t, v in points)
    return f"{name} {node} 0 dc {dc:.6g} ac 0 pwl({text})"


def ramp_to(points, t, level, edge=RAMP):
    points += [(t - edge / 2, points[-1][1]), (t + edge / 2, level)]


def state(vdd, ports):
    """Supply, the broken loop's instance, pad patterns and the load step."""
    supply = [(0.0, vdd)]
    ramp_to(supply, STEP_UP, vdd + SUPPLY_STEP, SUPPLY_EDGE)
    ramp_to(supply, STEP_DOWN, vdd, SUPPLY_EDGE)
    lines = ["* supply, stepped with the byte at rest", pwl("vdd", "vdd", supply, vdd), "",
             "* VDDR loop with its break", regulator(ports), ""]

    # Every bit toggles (1010), half of them in each phase. PRBS7 data made VDDR wander by 3 mV
    # with the pattern's local density at ff_cold, which buried the load step's settling; 1010 has
    # the highest transition density and a load that repeats every strobe period.
    lines.append("* data pads at rest, then toggling at 2 Gb/s, half the bits in each phase; strobe at 1 GHz")
    count = int((STOP - TOGGLE) / UI) - 1
    for bit in range(1, DATA_BITS + 1):
        points = [(0.0, 0.0)]
        for k in range(bit % 2, count, 2):
            ramp_to(points, TOGGLE + UI / 2 + k * UI, vdd)
            ramp_to(points, TOGGLE + UI / 2 + (k + 1) * UI, 0.0)
        lines.append(pwl(f"vdq{bit}", f"dq{bit}", points, 0.0))
    strobe = [(0.0, 0.0)]
    t = TOGGLE
    while t < STOP:
        ramp_to(strobe, t, vdd)
        ramp_to(strobe, t + UI, 0.0)
        t += 2 * UI
    lines += [pwl("vdqs", "dqs", strobe, 0.0), ""]

    load = [(0.0, 0.0)]
    ramp_to(load, LOAD_AT, LOAD_STEP, LOAD_EDGE)
    lines += ["* load step on VDDR", f"iload vddr 0 dc 0 pwl({' '.join(f'{t:.6e} {v:.6g}' for t, v in load)})"]
    return "\n".join(lines) + "\n"


def read_complex(path, pairs):
    waves = read_wrdata(path, [name for pair in pairs for name in pair])
    return waves.time, [waves.vector(re) + 1j * waves.vector(im) for re, im in pairs]


def loop_figures(folder, name):
    freq, (vx, vy) = read_complex(folder / f"{name}_voltage.txt", [("vx_re", "vx_im"), ("vy_re", "vy_im")])
    freq_i, (iv,) = read_complex(folder / f"{name}_current.txt", [("iv_re", "iv_im")])
    if not np.array_equal(freq, freq_i):
        raise MeasureError(f"{name}: the two injections ran at different frequencies")

    # i(vinj) flows from amp_in (x) to vlt (y) through the source
    dc_gain, crossover, phase_margin, gain_margin = measure.margins(freq, vx, vy, iv)
    return {f"{name}_dc_gain_db": dc_gain,
            f"{name}_crossover_mhz": crossover / 1e6,
            f"{name}_phase_margin_deg": phase_margin,
            f"{name}_gain_margin_db": gain_margin}


def main():
    try:
        corner = spice_run.Corner()
        folder = corner.folder
        loop_cell, ports = broken_loop(corner.netlist.read_text())
        (folder / "loop_cells.sp").write_text(corner.netlist.read_text() + "\n" + loop_cell)
        (folder / "corner.sp").write_text(
            f"* corner and cells\n.include {corner.header.resolve()}\n.include loop_cells.sp\n")
        (folder / "loop_state.sp").write_text(state(corner.vdd, ports))
        shutil.copyfile(BENCH / "loop.sp", folder / "loop.sp")
        outputs = [f"{name}_{kind}.txt" for name in STATES for kind in ("voltage", "current")]
        cpu = spice_run.run(folder / "loop.sp", folder, outputs=outputs + ["idle_supply.txt", "steps.txt"])
    except (spice_run.SimulationError, ValueError, OSError) as error:
        fail(str(error))

    try:
        figures = {}
        log_text = (folder / "loop.log").read_text(errors="replace")
        figures["cal_code_above"], figures["cal_code_below"] = measure.calibration_codes(log_text, DATA_BITS)
        figures["toggle_load_ua"] = 1e6 * parse_values(log_text, ["toggle_load"])["toggle_load"]
        for name in STATES:
            figures.update(loop_figures(folder, name))

        freq, (vddr, vlt) = read_complex(folder / "idle_supply.txt", [("vddr_re", "vddr_im"), ("vlt_re", "vlt_im")])
        for label, frequency in REJECTION_AT.items():
            figures[f"psrr_{label}_db"] = measure.rejection_db(freq, vddr, np.ones_like(vddr), frequency)
        for label, frequency in REJECTION_AT.items():
            figures[f"threshold_psrr_{label}_db"] = measure.rejection_db(freq, vlt, np.ones_like(vlt), frequency)

        waves = read_wrdata(folder / "steps.txt", ["v(vddr)", "v(vlt)", "v(vref)"])
        t, vddr_t = waves.time, waves.vector("v(vddr)")
        rest = float(vddr_t[0])
        worst, _ = measure.worst_deviation(t, vddr_t, rest, SUPPLY_WINDOWS)
        figures["supply_step_mv"] = 1e3 * worst

        # the replica's threshold against vref, as every receiver in mission compares them
        threshold = waves.vector("v(vlt)") - waves.vector("v(vref)")
        worst, _ = measure.worst_deviation(t, threshold, float(threshold[0]), SUPPLY_WINDOWS)
        figures["supply_step_threshold_mv"] = 1e3 * worst
        peak = abs(measure.signed_peak(t, vddr_t, rest, LOAD_AT, STOP))
        settling, final = measure.settling_time(t, vddr_t, LOAD_AT, SETTLE_SHARE * peak, SETTLE_SPAN, FINAL_SPAN)
        figures["toggle_step_mv"] = 1e3 * peak
        figures["toggle_settling_ns"] = 1e9 * settling
        figures["toggle_shift_mv"] = 1e3 * (rest - final)
        figures["toggle_tail_mv_per_ns"] = 1e-6 * measure.end_slope(t, vddr_t, TAIL_SPAN)
    except (MeasureError, ValueError, OSError) as error:
        fail(str(error))

    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

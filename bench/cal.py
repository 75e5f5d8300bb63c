#!/usr/bin/env python3
"""Calibration bench: one DQ receiver in offset calibration, clocked by the running strobe."""

import shutil
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
from measure.calibration import (bracket_steps, code_bits, code_of_step, count_words,  # noqa: E402
                         filled_after, last_flip, opposite_bits, read_probes, read_start,
                         trip_step)
from measure import MeasureError, read_wrdata  # noqa: E402

BENCH = Path(__file__).resolve().parent
ROOT = BENCH.parent
PARENTS = ("dqs_tx", "dq_rx", "dq_rx_retime", "dq_rx_sample", "dq_rx_load", "dq_rx_clock_load",
           "dqs_rx", "dqs_clocks")

# The measured receiver starts at the lower code and steps to the upper one at STEP_AT. A
# deserialiser word holds only sampled bits once the sampler clock has risen FILL_EDGES times
# (a sample for the retiming latch, then four shifts), and is read WORD_DELAY after its rx_clk4
# rising edge. STEP_AT leaves three words at the lower code at ss_hot, where the strobe reaches
# the samplers 6 ns after the bench clock starts. Words loaded within FLUSH of the step are not
# counted. The strobe's first stage sags VDDR once it toggles, which lowers the threshold by up
# to two codes while the loop recovers, so two codes above the DC trip the first stage may take
# 10 ns to swing. FLUSH is still far inside the logic's own flush of eight words. RUN_LENGTH
# leaves three words at the upper code whatever the phase of rx_clk4.
STEP_AT = 22.5e-9
FLUSH = 16e-9
RUN_LENGTH = 51.5e-9
FILL_EDGES = 5
WORD_DELAY = 1e-9
LEAST_WORDS = 3
CODE_EDGE = 50e-12
OUTPUTS = [f"v({side}{bit})" for side in ("qe", "qo") for bit in (3, 2, 1, 0)]

# Nodes of the trip deck handed to the transient as node sets, under the transient's names.
# The strobe path is left to the transient's own operating point.
SHARED = ("vref", "vcal", "vddr", "nbias", "pbias", "ibias", "dq_far", "dq_near", "nba_near", "nbc_near", "x_pad")
RENAMED = {"rxp": "xrxv.rxp", "rxn": "xrxv.rxn", "xrxp": "xrxx.rxp", "xrxn": "xrxx.rxn"}
INSTANCES = {"xreg.": "xreg.", "xchd.": "xchd.", "xtxd.": "xtxd.", "xrxv.": "xrxv.xafe.",
             "xrxx.": "xrxx.xafe."}


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def run_deck(corner, name, include_lines):
    """Copy a fixed deck into the run folder beside its include and run it; returns the log and CPU."""
    folder = corner.folder
    shutil.copy(BENCH / f"{name}.sp", folder / f"{name}.sp")
    for include, lines in include_lines.items():
        (folder / include).write_text("\n".join(lines) + "\n")
    outputs = ["cal.txt"] if name == "cal" else []
    cpu = spice_run.run(folder / f"{name}.sp", folder, outputs=outputs)
    return (folder / f"{name}.log").read_text(errors="replace"), cpu


def corner_lines(corner):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (parent + '.sp')}" for parent in PARENTS]
    lines.append(f".include {ROOT / 'channel' / 'interposer.sp'}")
    return lines


def node_sets(voltages):
    lines = []
    for name, value in sorted(voltages.items()):
        target = name if name in SHARED else RENAMED.get(name)
        for prefix, replacement in INSTANCES.items():
            if name.startswith(prefix):
                target = replacement + name[len(prefix):]
        if target:
            lines.append(f".nodeset v({target})={value:.8g}")
    if not any(line.startswith(".nodeset v(vddr)=") for line in lines):
        raise MeasureError("the trip search's operating point holds no VDDR")
    return lines


def code_sources(below, above, vdd):
    """PWL sources of os5..os0 of the measured receiver: the lower code, then the upper from STEP_AT."""
    lines = []
    for bit, first, second in zip(range(5, -1, -1), code_bits(below), code_bits(above)):
        start, end = vdd * first, vdd * second
        points = f"0 {start} {STEP_AT:.4e} {start} {STEP_AT + CODE_EDGE:.4e} {end}"
        lines.append(f"vosv{bit} osv{bit}_src 0 pwl({points})")
    return lines


def main():
    corner = spice_run.Corner()
    vdd = corner.vdd
    includes = {"cal_corner.inc": corner_lines(corner)}

    # trip code on DC
    search_log, search_cpu = run_deck(corner, "cal_trip", {
        **includes, "cal_levels.inc": [f".csparam logic_high={vdd}"]})
    probes = read_probes(search_log)
    trip = trip_step(probes)
    below, above = bracket_steps(trip)
    at_trip = next(probe for probe in probes if probe.step == trip)
    emit("trip_code", code_of_step(trip))
    emit("trip_step", trip)
    emit("code_below", code_of_step(below))
    emit("code_above", code_of_step(above))
    emit("trip_vddr_v", at_trip.vddr)
    emit("trip_vref_shift_mv", (at_trip.vref - 0.6) * 1e3)

    # transient on the running strobe, from the trip deck's operating point at the lower code
    codes = [*code_sources(code_of_step(below), code_of_step(above), vdd),
             f".csparam cal_stop={RUN_LENGTH:.4e}"]
    start = node_sets(read_start(search_log, below))
    _, transient_cpu = run_deck(corner, "cal", {"cal_codes.inc": codes, "cal_start.inc": start})
    waves = read_wrdata(corner.folder / "cal.txt")
    t = waves.time
    filled = filled_after(t, waves.vector("v(clke)"), vdd, FILL_EDGES)
    if filled >= STEP_AT:
        raise MeasureError(f"the deserialiser fills only at {filled * 1e9:.2f} ns, after the code step")
    clock4 = waves.vector("v(clk4)")
    outputs = [waves.vector(name) for name in OUTPUTS]
    lower = count_words(t, clock4, outputs, vdd, filled, STEP_AT, WORD_DELAY)
    upper = count_words(t, clock4, outputs, vdd, STEP_AT + FLUSH, t[-1], WORD_DELAY)
    emit("words_below", lower.count)
    emit("words_above", upper.count)
    emit("ones_below", lower.ones)
    emit("bits_below", lower.bits)
    emit("ones_above", upper.ones)
    emit("bits_above", upper.bits)
    emit("opposite_bits", opposite_bits(lower, upper, LEAST_WORDS))

    # settling after the code step, and the reference and VDDR while the strobe runs
    flip = last_flip(t, waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)"), STEP_AT)
    if flip is None:
        print("cal bench: the receiver output kept its sign after the code step", file=sys.stderr)
    else:
        emit("settle_ns", (flip - STEP_AT) * 1e9)
    vddr, vref = waves.vector("v(vddr)"), waves.vector("v(vref)")
    running = t > filled
    counted = t > STEP_AT + FLUSH
    emit("vddr_op_v", vddr[0])
    emit("vddr_sag_mv", (vddr[0] - np.min(vddr)) * 1e3)
    emit("vddr_ripple_mv", float(np.ptp(vddr[counted])) * 1e3)
    emit("vref_swing_mv", float(np.ptp(vref[running])) * 1e3)
    emit("cpu_s", search_cpu + transient_cpu)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, MeasureError, OSError) as error:
        print(f"cal bench failed: {error}", file=sys.stderr)
        sys.exit(1)

#!/usr/bin/env python3
"""Strobe delay bench: delay line, sampler clock split and divider at one corner."""

import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import spice_run  # noqa: E402
from measure.delay_line import (StrobeEdges, antiphase_skew, code_steps, duty_errors,  # noqa: E402
                         load_positions, narrowest_pulse, paired_delays, read_waves,
                         strobe_edges)
from measure.characterisation import passing_time  # noqa: E402
from measure import MeasureError, crossings  # noqa: E402

CODES = 128
BITS = CODES - 1
PERIOD = 1e-9
UI = 500e-12
TABLE_CODES = (0, 32, 64, 96, 127)

# Strobe source, standing for the DQS receiver's rxp
STROBE_EDGE = 50e-12
STROBE_OHMS = 150.0
STROBE_START = 0.5e-9
SELECT_EDGE = 50e-12

# Byte clock load per phase: 8 bits of sampler, retiming latch and deserialiser shift clock
BYTE_BITS = 8
SAMPLER_CLOCK = 8e-15
LATCH_CLOCK = 3e-15
DESER_CLOCK = 8e-15
CLOCK_WIRE = 200e-15
PHASE_LOAD = BYTE_BITS * (SAMPLER_CLOCK + LATCH_CLOCK + DESER_CLOCK) + CLOCK_WIRE
DIVIDER_INPUT = 3e-15

# rx_clk4: eight deserialisers' parallel-load clocks and 500 um of wire
CLK4_LOAD = BYTE_BITS * 8e-15 + 100e-15

# Transient control: code steps come within 0.5 ps of a run at a 5 ps bound
TRAN_STEP = 10e-12
TRAN_MAX = 10e-12

# Static runs: periods of strobe, then time for the last edge to drain
STATIC_PERIODS = 5
STATIC_DRAIN = 6e-9
DRAIN_MARGIN = 1e-9

# Code sweep: warm-up periods at code 0, then one period per code
WARMUP = 3
TAIL = 2
SWITCH_AFTER_EDGE = 150e-12
SWEEP_AGREEMENT = 3e-12

# Code steps with the strobe running, at tt, ss_hot and the crossed corners
STEP_CORNERS = ("tt", "ss_hot", "ss_cold", "ff_hot", "tt_rc_wcs", "tt_rc_bcs")
STEP_START_CODE = 64
SINGLE_STEPS = 8
SINGLE_SPACING = 2.125e-9
WALK_STEPS = 3
WALK_DWELL = 8e-9
RESET_RELEASE = 1.5e-9


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pwl(points):
    return "pwl(" + " ".join(f"{time:.6e} {value:.4f}" for time, value in points) + ")"


def strobe_points(cycles, vdd):
    """Rising edges at STROBE_START + n*PERIOD, then the strobe rests low so every edge drains."""
    points = [(0.0, 0.0)]
    for n in range(cycles):
        rise = STROBE_START + n * PERIOD
        fall = rise + PERIOD / 2
        points += [(rise - STROBE_EDGE / 2, 0.0), (rise + STROBE_EDGE / 2, vdd),
                   (fall - STROBE_EDGE / 2, vdd), (fall + STROBE_EDGE / 2, 0.0)]
    return points


def select_points(initial, changes, vdd):
    """Select waveform from its initial state and (time, state) changes, each a SELECT_EDGE ramp."""
    level = vdd if initial else 0.0
    points = [(0.0, level)]
    for time, high in changes:
        target = vdd if high else 0.0
        if target != level:
            points += [(time, level), (time + SELECT_EDGE, target)]
            level = target
    return points


def deck(corner, title, cycles, selects, t_stop, divider=False):
    vdd = corner.vdd
    ports = " ".join(f"sel{bit}" for bit in range(BITS - 1, -1, -1))
    lines = [f"* dly: {title}", f".include {corner.header}", f".include {corner.netlist}",
             f"vdd vdd 0 {vdd}",
             f"vstrobe strobe 0 {pwl(strobe_points(cycles, vdd))}",
             f"rstrobe strobe in {STROBE_OHMS}",
             f"xline in {ports} line vdd 0 dly_line",
             "xsplit line clke clko vdd 0 rx_ckdist",
             f"cclke clke 0 {PHASE_LOAD:.4e}",
             f"cclko clko 0 {PHASE_LOAD:.4e}",
             "cwire_line line 0 10f $ 50 um to the clock splitter"]
    if divider:
        release = [(0.0, vdd), (RESET_RELEASE, vdd), (RESET_RELEASE + SELECT_EDGE, 0.0)]
        lines += [f"vrst rst 0 {pwl(release)}",
                  "xdiv clko rst div2 div4 vdd 0 clk_div",
                  f"cdiv4 div4 0 {CLK4_LOAD:.4e}",
                  "cdiv2 div2 0 5f"]
    else:
        lines.append(f"cdiv clko 0 {DIVIDER_INPUT:.4e} $ clk_div input, in place of the divider")
    for bit in range(BITS):
        level = selects[bit]
        if isinstance(level, (int, float)):
            lines.append(f"vsel{bit} sel{bit} 0 {vdd if level else 0.0}")
        else:
            lines.append(f"vsel{bit} sel{bit} 0 {pwl(level)}")
    vectors = "v(in) v(line) v(clke) v(clko)" + (" v(div4)" if divider else "")
    lines += [".control",
              f"tran {TRAN_STEP:.3e} {t_stop:.6e} 0 {TRAN_MAX:.3e}",
              "set wr_vecnames",
              "set wr_singlescale",
              f"wrdata {title}.txt {vectors}",
              ".endc", ".end"]
    return lines


def simulate(corner, title, cycles, selects, t_stop, divider=False):
    path = corner.folder / f"{title}.sp"
    path.write_text("\n".join(deck(corner, title, cycles, selects, t_stop, divider)) + "\n")
    cpu = spice_run.run(path, corner.folder, outputs=[f"{title}.txt"])
    return cpu, corner.folder / f"{title}.txt"


# Static codes

def last_periods(edges, count):
    """The last `count` edges of every kind; the strobe has stopped and drained by then."""
    for kind in edges:
        if kind.size < count:
            raise MeasureError(f"only {kind.size} edges where {count} periods must drain")
    return StrobeEdges(*(kind[kind.size - count:] for kind in edges))


def drained(waves, edges, corner):
    """The run must end with every strobe edge through the line and both clocks."""
    quiet = waves.time[-1] - DRAIN_MARGIN
    last = max(kind[-1] for kind in edges[2:])
    if last > quiet:
        raise MeasureError(f"clock edge at {last * 1e9:.2f} ns, too close to the end of the run")
    final = waves.vector("v(clke)")[-1]
    if abs(final) > 0.1 * corner.vdd:
        raise MeasureError("clke does not end low after the strobe stops")


def static_delay(corner, code, drain):
    """Steady-state delays of the line and of both clocks at one code."""
    selects = [1 if bit < code else 0 for bit in range(BITS)]
    t_stop = STROBE_START + STATIC_PERIODS * PERIOD + drain
    cpu, path = simulate(corner, f"static{code}", STATIC_PERIODS, selects, t_stop)
    waves = read_waves(path)
    edges = strobe_edges(waves, corner.vdd)
    drained(waves, edges, corner)
    line_rise = crossings(waves.time, waves.vector("v(line)"), corner.vdd / 2, "rising")
    clke = paired_delays(edges.in_rise, edges.clke_rise, 2)
    if abs(clke[1] - clke[0]) > 2e-12:
        drift = (clke[1] - clke[0]) * 1e12
        raise MeasureError(f"code {code}: delay still moving ({drift:.1f} ps a period)")
    line = paired_delays(edges.in_rise, line_rise, 1)[0]
    clko = paired_delays(edges.in_fall, edges.clko_rise, 1)[0]
    duty = duty_errors(edges.clke_rise, edges.clke_fall, PERIOD)[-1]
    return cpu, {"line": line, "clke": clke[1], "clko": clko, "duty": duty}


# Code sweep, one code per strobe period

def sweep_selects(loads, line0, line127):
    """Select waveforms that raise the code by one each period, and the codes they leave clean.

    Bit j turns on in period WARMUP + j, SWITCH_AFTER_EDGE after an edge has passed its
    load and while its node is low. A load that turns on under a high node pulls the node
    down by a tenth of the supply, and the stage takes most of a half period to restore
    it, which would shift the next edge. The rising edge of period WARMUP + j therefore
    always sees code j. Where the node is low after the rising edge, the bit turns on
    before the falling edge of the same period arrives, so that falling edge already sees
    code j + 1. The passing time counts the loads already on ahead of bit j, each adding an
    equal share of the delay between codes 0 and 127.
    Returns the select waveforms and the codes whose period carries both edges.
    """
    fractions = np.array([loads[bit].fraction for bit in range(BITS)])
    selects, both = [], []
    for bit in range(BITS):
        load = loads[bit]
        passing = passing_time(fractions, np.arange(BITS) < bit, bit, line0, line127)
        edge = STROBE_START + (WARMUP + bit) * PERIOD + (0.0 if load.inverted else PERIOD / 2)
        selects.append([(edge + passing + SWITCH_AFTER_EDGE, True)])
        if not load.inverted:
            both.append(bit)
    return selects, both + [BITS]


def code_sweep(corner, loads, static0, static127):
    cycles = WARMUP + CODES + TAIL
    changes, both = sweep_selects(loads, static0["line"], static127["line"])
    selects = [select_points(False, change, corner.vdd) for change in changes]
    t_stop = STROBE_START + cycles * PERIOD + static127["clke"] + DRAIN_MARGIN + PERIOD
    cpu, path = simulate(corner, "sweep", cycles, selects, t_stop)
    waves = read_waves(path)
    edges = strobe_edges(waves, corner.vdd)
    drained(waves, edges, corner)

    measured = last_periods(edges, CODES + TAIL)
    rise = paired_delays(measured.in_rise, measured.clke_rise)[:CODES]
    jumps = np.flatnonzero(np.abs(np.diff(rise)) > PERIOD / 4)
    if jumps.size:
        raise MeasureError(f"a strobe pulse was lost or added at code {jumps[0] + 1}")
    duty = duty_errors(measured.clke_rise, measured.clke_fall, PERIOD)[both]
    skew = np.concatenate([pair[:CODES] for pair in antiphase_skew(measured)])
    return cpu, rise, duty, float(np.abs(skew).max())


# Code steps with the strobe running

def step_selects(start):
    """Single steps up and down at phases 125 ps apart, then a walk of one code per 8 ns."""
    changes = {bit: [] for bit in range(BITS)}
    for event in range(SINGLE_STEPS):
        changes[STEP_START_CODE].append((start + event * SINGLE_SPACING, event % 2 == 0))
    walk_start = start + SINGLE_STEPS * SINGLE_SPACING + PERIOD / 4
    for step in range(WALK_STEPS):
        changes[STEP_START_CODE + step].append((walk_start + step * WALK_DWELL, True))
    end = walk_start + WALK_STEPS * WALK_DWELL
    return changes, end


def running_steps(corner, delay_low, delay_high):
    """Edge counts and the narrowest clock pulse while the code steps under a running strobe.

    Counting starts after the warm-up periods, whose first pulse the line may distort
    from its start-up state, and the first step comes once they have drained.
    """
    counted_from = STROBE_START + WARMUP * PERIOD - PERIOD / 4
    start = STROBE_START + (WARMUP + np.ceil(delay_high / PERIOD)) * PERIOD
    changes, end = step_selects(start)
    cycles = int(np.ceil((end - STROBE_START) / PERIOD)) + 1
    selects = [select_points(bit < STEP_START_CODE, changes[bit], corner.vdd)
               for bit in range(BITS)]
    t_stop = STROBE_START + cycles * PERIOD + delay_high + DRAIN_MARGIN + PERIOD
    cpu, path = simulate(corner, "steps", cycles, selects, t_stop, divider=True)
    waves = read_waves(path)
    edges = strobe_edges(waves, corner.vdd)
    drained(waves, edges, corner)

    def after(times, when):
        return times[times > when]

    output_from = counted_from + delay_low
    edges_in = after(edges.in_rise, counted_from).size + after(edges.in_fall, counted_from).size
    clke = (after(edges.clke_rise, output_from), after(edges.clke_fall, output_from))
    clko = (after(edges.clko_rise, output_from), after(edges.clko_fall, output_from))
    edges_out = clke[0].size + clke[1].size
    if clko[0].size + clko[1].size != edges_out:
        raise MeasureError("clko and clke carry different numbers of edges")
    pulse = min(narrowest_pulse(*clke), narrowest_pulse(*clko))

    div4 = crossings(waves.time, waves.vector("v(div4)"), corner.vdd / 2, "both")
    div4 = div4[div4 > counted_from]
    if div4.size < 3:
        raise MeasureError("rx_clk4 does not toggle")
    return cpu, edges_in, edges_out, pulse, float(np.diff(div4).min())


def main():
    corner = spice_run.Corner()
    loads = load_positions(corner.netlist.read_text())
    missing = [bit for bit in range(BITS) if bit not in loads]
    if missing:
        raise MeasureError(f"no load found for select bits {missing[:5]}")

    cpu0, static0 = static_delay(corner, 0, STATIC_DRAIN)
    cpu127, static127 = static_delay(corner, 127, 3 * static0["clke"] + DRAIN_MARGIN + PERIOD)
    cpu_sweep, rise, duty, skew = code_sweep(corner, loads, static0, static127)
    for code, static in ((0, static0), (127, static127)):
        if abs(rise[code] - static["clke"]) > SWEEP_AGREEMENT:
            raise MeasureError(f"code {code}: sweep gives {rise[code] * 1e12:.1f} ps, "
                               f"static run {static['clke'] * 1e12:.1f} ps")
    steps = code_steps(rise)

    emit("range_ps", steps.range * 1e12)
    emit("step_ps", steps.largest * 1e12)
    emit("min_step_ps", steps.smallest * 1e12)
    emit("step_code", steps.largest_code)
    emit("range_ui", steps.range / UI)
    duty = np.concatenate((duty, [static0["duty"], static127["duty"]]))
    emit("dcd_ps", float(np.abs(duty).max()) * 1e12)
    emit("dcd0_ps", static0["duty"] * 1e12)
    emit("dcd127_ps", static127["duty"] * 1e12)
    emit("ckdist_skew_ps", skew * 1e12)
    for code in TABLE_CODES:
        emit(f"delay{code}_ps", rise[code] * 1e12)
    emit("clko_delay0_ps", static0["clko"] * 1e12)
    emit("clko_delay127_ps", static127["clko"] * 1e12)
    emit("line_delay0_ps", static0["line"] * 1e12)
    emit("line_delay127_ps", static127["line"] * 1e12)
    emit("split_delay_ps", (static0["clke"] - static0["line"]) * 1e12)
    cpu = cpu0 + cpu127 + cpu_sweep

    if corner.name in STEP_CORNERS:
        span = rise[STEP_START_CODE:STEP_START_CODE + WALK_STEPS + 1]
        cpu_steps, edges_in, edges_out, pulse, div4_pulse = running_steps(corner, span.min(),
                                                                           span.max())
        emit("edges_in", edges_in)
        emit("edges_out", edges_out)
        emit("min_pulse_ps", pulse * 1e12)
        emit("div4_min_pulse_ps", div4_pulse * 1e12)
        cpu += cpu_steps
    emit("cpu_s", cpu)


if __name__ == "__main__":
    try:
        main()
    except (MeasureError, spice_run.SimulationError) as error:
        print(f"dly: {error}", file=sys.stderr)
        sys.exit(1)

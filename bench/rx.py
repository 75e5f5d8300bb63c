"""Receiver bench: rx_vddr with nine rx_afe, threshold before and after trim, VDDR, DAC, input pole, PRBS delays, pulse sensitivity."""

import os
import re
import shutil
import statistics
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from measure import receiver as measure  # noqa: E402
from measure import pulse  # noqa: E402
import spice_run  # noqa: E402
from measure import prbs7, read_wrdata  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

BENCH = os.path.dirname(os.path.abspath(__file__))
DATA_BITS = 8  # receivers 1 to 8 trim; receiver 9 is the strobe's, in mission mode at mid code
RECEIVERS = DATA_BITS + 1
STROBE = RECEIVERS
VREF = 0.6
VREF_OHMS = 2000.0  # source impedance of a resistive reference
SHORT = 1.0
SETTLE_STEPS = 4
LOAD = "40f"  # two sampler inputs of 10 fF and 20 fF of wire
PAD_CAP = "180f"  # pad metal and ESD
DRIVE = 100.0
PARK = 1e5
OPEN = 1e12
SPREAD = 0.006  # pad offset between neighbouring receivers in the sweeps
MAGNITUDE = 31
TAU_FREQUENCY = 1e9  # the frequency of the AC run in rx_single.sp

# PRBS run through the driver's 40 ohm (in rx_prbs.sp) and 20-80 % edge, as the lane bench measures them
UI = 500e-12
DRIVER_EDGE = 55e-12
PATTERN_START = 2e-9
LEAD_BITS = 8
TAIL_BITS = 2
PATTERN_STOP = 70.5e-9  # the stop time written in rx_prbs.sp

# Isolated pulses in rx_pulse.sp: receivers 1 to 5 rest low and take a rising pulse, 6 to 10 rest
# high and take a falling one. Width is the time spent past the threshold, and each edge spans the
# driver's whole edge from rest to peak whatever the amplitude, as a band-limited channel gives.
PULSE_WIDTHS_UI = (0.25, 0.5, 0.75, 1.0, 1.5)
PULSE_START = 0.2e-9
PULSE_STOP = 2.2e-9  # the stop time written in rx_pulse.sp
PULSE_TOP = 0.4  # amplitudes past the threshold searched from 0 to this
PULSE_STEPS = 5  # bisection steps, 12.5 mV apart at the end
PULSE_WAIT_UI = 2  # the output may follow the pulse's end by this much


def fail(message):
    print(f"rx bench: {message}", file=sys.stderr)
    sys.exit(1)


def supply(header):
    if os.environ.get("SIGNOFF_VDD"):
        return float(os.environ["SIGNOFF_VDD"])
    match = re.search(r"^\.param\s+vdd\s*=\s*([\d.]+)", open(header).read(), re.M)
    if not match:
        fail("no supply voltage in SIGNOFF_VDD or the header")
    return float(match.group(1))


def code_bits(code):
    return [(code >> bit) & 1 for bit in range(6)]


# Thresholds, trim, DAC and input pole

# Operating points skip the plain Newton start, which never converges on this circuit, and a
# transient start integrates with gear, where trap stalled at vref on the extracted receiver.
OPTIONS = ".options noopiter method=gear"

# A search step's operating point tries these in turn. On the extracted receiver each of the first
# two failed in a few of the 20 mismatch samples (gmin stepping, source stepping and the transient
# start all failing), and a solved step comes out the same whichever start found it.
STEP_STARTS = (OPTIONS,
               ".options noopiter method=gear gminsteps=50 itl1=500",
               ".options noopiter method=gear rshunt=1e12",
               ".options method=gear itl1=500")


def netlist(header, cells, vdd, options=OPTIONS):
    lines = ["* rx bench", options, f".include {header}", f".include {cells}", ""]

    # vref reaches the receivers through rvref, a short except while the search settles it.
    lines += ["* supplies and reference",
              f"vdd vdd 0 {vdd}",
              f"vref_src vref_src 0 {VREF}",
              f"rvref vref_src vref {SHORT}",
              "iib vdd ibias 10u",
              f"ven en 0 {vdd}",
              "vcal cal 0 0",
              "vpark park 0 0",
              "vmission mission 0 0",
              f"vpad padsrc 0 dc {VREF} ac 1",
              "vstrobe strobe 0 0",
              "xv vref vcal ibias vddr nbias pbias en vdd 0 rx_vddr", ""]

    lines.append("* eight data receivers and the strobe's on one VDDR, mid code")
    for i in range(1, RECEIVERS + 1):
        bits = code_bits(32)
        for bit in range(6):
            lines.append(f"vos{bit}_{i} os{bit}_{i} 0 {vdd * bits[bit]}")
        ports = " ".join(f"os{bit}_{i}" for bit in range(5, -1, -1))
        control = "cal" if i <= 2 else "park" if i <= DATA_BITS else "mission"
        lines += [f"vspread{i} padsrc src{i} 0",
                  f"rdrv{i} src{i} pad{i} {DRIVE}",
                  f"cpad{i} pad{i} 0 {PAD_CAP}",
                  f"xa{i} pad{i} vcal {control} {ports} nbias pbias vddr rxp{i} rxn{i} vdd 0 rx_afe",
                  f"cp{i} rxp{i} 0 {LOAD}",
                  f"cn{i} rxn{i} 0 {LOAD}"]
    lines.append(f"rstb strobe pad{STROBE} {OPEN}")
    lines.append("")
    return "\n".join(lines)


def set_code(i, code, vdd):
    bits = code_bits(code)
    return [f"alter vos{bit}_{i} dc = {vdd * bits[bit]}" for bit in range(6)]


def set_mode(cal, vdd, receivers=range(1, DATA_BITS + 1)):
    # In calibration the pad hangs on the cal switch, with only a weak pull to the bench source
    # to keep the operating point well posed.
    lines = []
    for i in receivers:
        lines.append(f"alter rdrv{i} = {PARK if cal else DRIVE}")
    for source, group in (("vcal", range(1, 3)), ("vpark", range(3, DATA_BITS + 1))):
        if set(group) & set(receivers):
            lines.append(f"alter {source} dc = {vdd if cal else 0}")
    return lines


def strobe_low(low):
    # The strobe toggles while the data bits calibrate; its pad is held low here, so VDDR
    # carries eight first stages at their crossing current and one at rest.
    return [f"alter rdrv{STROBE} = {OPEN if low else DRIVE}", f"alter rstb = {DRIVE if low else OPEN}"]


def spread(receivers):
    # Each pad sits its own offset away from the swept source, so that the receivers cross one
    # at a time. Several receivers at their crossing together on one VDDR make the operating point
    # hard to find, and a sweep of the trimmed byte then took up to 300 s.
    middle = (receivers[0] + receivers[-1]) / 2
    return {i: SPREAD * (i - middle) for i in receivers}


def sweep(low, high, step, filename, receivers):
    offsets = spread(list(receivers))
    lines = [f"alter vspread{i} dc = {-offset:.4f}" for i, offset in offsets.items()]
    lines.append(f"dc vpad {low - max(offsets.values()):.4f} {high + max(offsets.values()):.4f} {step}")
    lines += [f"let d{i} = v(rxp{i})-v(rxn{i})" for i in receivers]
    lines.append(f"wrdata {filename} " + " ".join(f"d{i}" for i in receivers))
    lines += [f"alter vspread{i} dc = 0" for i in receivers]
    return lines


def settle_vref():
    # A DC sweep takes rvref from a short to the 2 kohm of a resistive reference, each point solved
    # from the last. A second solve from scratch behind 2 kohm, with eight receivers at their
    # crossing, failed now and then. The sign is read at the last point.
    return [f"dc rvref {SHORT} {SHORT + VREF_OHMS} {VREF_OHMS / SETTLE_STEPS}"]


def calibration(vdd):
    # Pads tied to vref with the DQ drivers off, all eight bits together
    return set_mode(True, vdd) + strobe_low(True) + [f"alter vpad dc = {VREF}"]


def write_point(name):
    return ["set filetype=ascii", f"write {name}"]


def control(vdd):
    # Any solve that fails ends the session, so that nothing after it runs from an unsolved circuit
    lines = [".control", "set strict_errorhandling"]
    every = range(1, RECEIVERS + 1)

    lines += ["* threshold at mid code"] + set_mode(False, vdd) + strobe_low(False)
    lines += sweep(VREF - 0.06, VREF + 0.06, 0.002, "mid.dat", every)

    lines += ["* offset search, sign at mid code"] + calibration(vdd) + settle_vref() + write_point("step_5.raw")
    lines += search(vdd)
    lines += ["* threshold after trim", f"alter rvref = {SHORT}"] + trim_sweep(vdd)
    lines += [".endc", ".end"]
    return "\n".join(lines)


# Magnitude steps in the same session
#
# Each step solves the byte from zero with vref through 1 ohm and sweeps rvref to 2 kohm, as the
# sign step does, and its decisions read the last point. The same solve behind 2 kohm with node
# sets from the last step fell back from dynamic gmin stepping in 15 of 100 steps of a mismatch
# run, and a fallback cost 20 to 214 s. Dynamic gmin stepping alone is allowed here, and the
# session ends at the first step that fails, so that the bench goes on from that step with the
# step decks below. The session decides as decide() does, which the bench checks against the code
# that each step's point holds.

FULL_LADDER = "optran 0 1 1 100n 10u 0"
GMIN_ONLY = "optran 0 1 0 0 10u 0"


def search(vdd):
    lines = ["set dyngmin", GMIN_ONLY]
    last = SETTLE_STEPS
    for i in range(1, DATA_BITS + 1):
        lines += [f"set up{i} = 1",
                  f"let out{i} = v(rxp{i})[{last}] - v(rxn{i})[{last}]",
                  f"if out{i} <= 0", f"set up{i} = -1", f"alter vos5_{i} dc = 0", "end"]
    for bit in range(4, -1, -1):
        lines.append(f"* magnitude bit {bit}")
        lines += [f"alter vos{bit}_{i} dc = {vdd}" for i in range(1, DATA_BITS + 1)]
        lines += settle_vref() + write_point(f"step_{bit}.raw")
        for i in range(1, DATA_BITS + 1):
            # the bit goes when the output leaves its sign's side
            clear = f"alter vos{bit}_{i} dc = 0"
            lines += [f"let out{i} = v(rxp{i})[{last}] - v(rxn{i})[{last}]",
                      f"if out{i} > 0", f"if $up{i} < 0", clear, "end",
                      "else", f"if $up{i} > 0", clear, "end", "end"]
    return lines + ["unset dyngmin", FULL_LADDER]


# Step decks
#
# From the step where the session stopped, each magnitude step runs in a deck of its own, started
# by node sets from the last step's solution and solved behind 2 kohm. Node sets stay in force for
# every later analysis of a deck, which slowed the sweeps, so each deck holds one operating point
# only.

DRIVEN = re.compile(r"v\((os\d_\d+|vdd|vref_src|padsrc|src\d+|cal|park|mission|en|strobe)\)$")


def node_sets(state):
    """Node sets for every circuit node of a solved point, except nodes a source holds."""
    lines = []
    for name, value in state.items():
        if name.startswith("v(") and "#" not in name and not DRIVEN.match(name):
            lines.append(f".nodeset {name}={value:.10g}")
    if not lines:
        raise ValueError("no circuit node in the last solved point")
    return lines


def decide(state, codes, bit):
    """Codes after the step that tried bit `bit` (5 for the sign) on top of `codes`.

    The sign follows the output read at mid code. A magnitude bit is kept while the output
    still sits on the side its sign asks for.
    """
    decided = {}
    for i, code in codes.items():
        try:
            high = state[f"v(rxp{i})"] > state[f"v(rxn{i})"]
        except KeyError as missing:
            raise ValueError(f"no output {missing.args[0]} in the solved point") from None
        if bit == 5:
            decided[i] = (code & 31) | (32 if high else 0)
        else:
            decided[i] = code | (1 << bit) if high == bool(code & 32) else code & ~(1 << bit)
    return decided


def holds_codes(state, codes, bit, vdd):
    """Whether a solved step holds `codes` with bit `bit` set on every data receiver."""
    for i, code in codes.items():
        for k, level in enumerate(code_bits(code | (1 << bit))):
            try:
                if abs(state[f"v(os{k}_{i})"] - vdd * level) > 1e-3:
                    return False
            except KeyError as missing:
                raise ValueError(f"no code bit {missing.args[0]} in the solved point") from None
    return True


def step_deck(header, cells, vdd, state, codes, bit, name, options=OPTIONS):
    lines = [netlist(header, cells, vdd, options), "* start from the last step's solution"] + node_sets(state)
    lines += ["", ".control"] + calibration(vdd) + [f"alter rvref = {SHORT + VREF_OHMS}"]
    for i, code in codes.items():
        lines += set_code(i, code | (1 << bit), vdd)
    lines += ["op"] + write_point(name) + [".endc", ".end"]
    return "\n".join(lines)


def trim_sweep(vdd):
    lines = set_mode(False, vdd) + strobe_low(True)
    lines += sweep(VREF - 0.015, VREF + 0.015, 0.001, "trim.dat", range(1, DATA_BITS + 1))
    bits = [f"v(os{bit}_{i})" for i in range(1, DATA_BITS + 1) for bit in range(5, -1, -1)]
    return lines + ["wrdata trim_codes.dat " + " ".join(bits)]


def swept_codes(path, vdd):
    """Codes that the sweep after trim ran with, read from its code bits."""
    _, levels = measure.read_columns(path, DATA_BITS * 6)
    codes = {}
    for i in range(1, DATA_BITS + 1):
        code = 0
        for k, level in enumerate(levels[0, (i - 1) * 6:i * 6]):
            if min(abs(level), abs(level - vdd)) > 1e-3:
                raise ValueError(f"{path}: code bit {5 - k} of receiver {i} at {level:.4g} V")
            code |= (level > vdd / 2) << (5 - k)
        codes[i] = code
    return codes


def trim_deck(header, cells, vdd, codes):
    lines = [netlist(header, cells, vdd), ".control", "* threshold after trim"]
    for i, code in codes.items():
        lines += set_code(i, code, vdd)
    lines += trim_sweep(vdd) + [".endc", ".end"]
    return "\n".join(lines)


def run_plain(folder, header, cells, name):
    """Copy a fixed deck of the bench into the run folder beside the corner's includes and run it."""
    with open(os.path.join(folder, "corner.sp"), "w") as handle:
        handle.write(f"* corner and cells\n.include {header}\n.include {cells}\n")
    deck = os.path.join(folder, name)
    shutil.copyfile(os.path.join(BENCH, name), deck)
    try:
        cpu = spice_run.run(deck, folder)
    except spice_run.SimulationError as error:
        fail(str(error))
    with open(os.path.splitext(deck)[0] + ".log") as handle:
        return handle.read(), cpu


# PRBS run

def pattern(vdd):
    """PWL source of PRBS7 through the driver's edge, and the time span of the whole period."""
    period = list(prbs7(127))
    bits = period[-LEAD_BITS:] + period + period[:TAIL_BITS]
    ramp = DRIVER_EDGE / 0.6
    points = [(0.0, 0.0)]
    level = 0
    for k, bit in enumerate(bits):
        if bit != level:
            start = PATTERN_START + k * UI - ramp / 2
            points += [(start, level * vdd), (start + ramp, bit * vdd)]
            level = bit
    stop = PATTERN_START + len(bits) * UI
    if abs(stop - PATTERN_STOP) > 1e-15:
        raise ValueError(f"pattern ends at {stop:.4g} s, the deck stops at {PATTERN_STOP:.4g} s")
    text = " ".join(f"{t:.6e} {v:.4f}" for t, v in points)
    window = (PATTERN_START + (LEAD_BITS - 0.5) * UI, PATTERN_START + (LEAD_BITS + 127 - 0.5) * UI)
    return f"* PRBS7 at 2 Gb/s, {len(bits)} bits\nvdata data 0 pwl({text})\n", window


def prbs_run(folder, header, cells, vdd):
    text, window = pattern(vdd)
    with open(os.path.join(folder, "pattern.sp"), "w") as handle:
        handle.write(text)
    _, cpu = run_plain(folder, header, cells, "rx_prbs.sp")
    try:
        waves = read_wrdata(os.path.join(folder, "rx_prbs.txt"), ["v(pad)", "v(rxp)", "v(rxn)"])
    except MeasureError as error:
        fail(str(error))

    inside = (waves.time >= window[0]) & (waves.time <= window[1] + 2 * UI)
    t = waves.time[inside]
    pad = waves.vector("v(pad)")[inside]
    difference = (waves.vector("v(rxp)") - waves.vector("v(rxn)"))[inside]
    rising, falling = measure.edge_delays(t, pad, difference, VREF, 0.0, 0.1 * vdd, 0.4 * vdd, 2 * UI - 10e-12)
    if rising.size + falling.size < 60:
        raise ValueError(f"only {rising.size + falling.size} edges in the PRBS7 period")
    return rising, falling, cpu


def prbs_figures(rising, falling):
    duty = measure.duty_cycle_error(rising, falling)
    return {
        "duty_cycle_error_ps": 1e12 * abs(duty),
        "duty_cycle_signed_ps": 1e12 * duty,
        "ddj_ps": 1e12 * measure.data_dependent_jitter(rising, falling),
        "rx_delay_ps": 1e12 * (statistics.fmean(rising) + statistics.fmean(falling)) / 2,
        "prbs_edges": len(rising) + len(falling),
    }


# Pulse sensitivity

def pulse_receivers():
    """(receiver, width, sense) of every receiver in rx_pulse.sp."""
    count = len(PULSE_WIDTHS_UI)
    rising = [(k + 1, width * UI, 1) for k, width in enumerate(PULSE_WIDTHS_UI)]
    return rising + [(count + k + 1, width * UI, -1) for k, width in enumerate(PULSE_WIDTHS_UI)]


PULSE_DRIVEN = re.compile(r"v\((vdd|vdd_rx\d+|vref_src|src\d+|cal|code_on|code_off|en)\)$")


def pulse_node_sets(state):
    """Node sets for the pulse deck from a solved rest point, except nodes a source holds."""
    lines = [f".nodeset {name}={value:.10g}" for name, value in state.items()
             if name.startswith("v(") and "#" not in name and not PULSE_DRIVEN.match(name)]
    if not lines:
        raise ValueError("no circuit node in the pulse deck's operating point")
    return lines


def pulse_sources(threshold, amplitudes, vdd, rest=None):
    ramp = DRIVER_EDGE / 0.6
    lines = ["* isolated pulses about the receiver's threshold"]
    for receiver, width, sense in pulse_receivers():
        base = 0.0 if sense > 0 else vdd
        points = pulse.pulse_points(base, threshold, amplitudes[receiver], width, PULSE_START, ramp)
        if points[-1][0] + PULSE_WAIT_UI * UI > PULSE_STOP:
            raise ValueError(f"a {1e12 * width:.0f} ps pulse leaves the output no time before the deck stops")
        lines.append(pulse.pwl_source(f"vsrc{receiver}", f"src{receiver}", points))
    if rest:
        # Every step rests at the same point, and the plain solve from zero takes a gmin ladder
        lines += ["* start from the first step's operating point"] + pulse_node_sets(rest)
    return "\n".join(lines) + "\n"


def pulse_step(folder, header, cells, vdd, threshold, amplitudes, rest=None):
    """Run rx_pulse.sp once; returns which receivers took their pulse, the log and the CPU."""
    for name in ("rx_pulse.txt", "rx_pulse_op.raw"):
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    with open(os.path.join(folder, "pulses.sp"), "w") as handle:
        handle.write(pulse_sources(threshold, amplitudes, vdd, rest))
    log, cpu = run_plain(folder, header, cells, "rx_pulse.sp")
    receivers = pulse_receivers()
    try:
        waves = read_wrdata(os.path.join(folder, "rx_pulse.txt"), [f"d{k}" for k, _, _ in receivers])
    except MeasureError as error:
        fail(str(error))
    outcome = {}
    for receiver, width, sense in receivers:
        end = PULSE_START + 2 * DRIVER_EDGE / 0.6 + width + PULSE_WAIT_UI * UI
        outcome[receiver] = pulse.taken(waves.time, waves.vector(f"d{receiver}"), PULSE_START, end,
                                        sense * vdd / 2)
    return outcome, log, cpu


def pulse_figures(folder, header, cells, vdd, threshold):
    """Smallest amplitude past the threshold that each pulse width needs, and each receiver's static current."""
    receivers = pulse_receivers()
    bounds = {k: (0.0, PULSE_TOP) for k, _, _ in receivers}
    cpu = 0.0
    log = ""
    rest = None
    for _ in range(PULSE_STEPS):
        amplitudes = {k: sum(bounds[k]) / 2 for k in bounds}
        outcome, step_log, spent = pulse_step(folder, header, cells, vdd, threshold, amplitudes, rest)
        if rest is None:
            log = step_log
            rest = measure.read_last_point(os.path.join(folder, "rx_pulse_op.raw"))
        cpu += spent
        bounds = {k: pulse.halve(*bounds[k], outcome[k]) for k in bounds}

    figures = {}
    for index, width in enumerate(PULSE_WIDTHS_UI):
        rising, falling = index + 1, len(PULSE_WIDTHS_UI) + index + 1
        worst = max(bounds[rising][1], bounds[falling][1])
        name = "sensitivity_1ui_mv" if width == 1.0 else f"sensitivity_{round(100 * width):03d}ui_mv"
        if worst >= PULSE_TOP:
            print(f"rx bench: a {width} UI pulse was not taken {1e3 * PULSE_TOP:.0f} mV past the threshold; "
                  f"{name} is not printed", file=sys.stderr)
            continue
        figures[name] = 1e3 * worst
        figures[name.replace("_mv", "_rising_mv")] = 1e3 * bounds[rising][1]
        figures[name.replace("_mv", "_falling_mv")] = 1e3 * bounds[falling][1]

    # static current, from the op at the first step
    currents = measure.parse_values(log, [f"i(vdd{k})" for k, _, _ in receivers])
    figures["vdd_static_low_ua"] = 1e6 * max(currents[f"i(vdd{k})"] for k, _, sense in receivers if sense > 0)
    figures["vdd_static_high_ua"] = 1e6 * max(currents[f"i(vdd{k})"] for k, _, sense in receivers if sense < 0)
    figures["pulse_cpu_s"] = cpu
    return figures, cpu


def mismatch_sample(environ=os.environ):
    # Only the threshold rows carry samples, so a mismatch sample skips the single-receiver deck
    # and the PRBS run, whose figures are judged at the corners alone.
    return bool(environ.get("SIGNOFF_SEED", "").strip())


def single_figures(folder, header, cells):
    """DAC step and range, VLT0 and the input pole from rx_single.sp, the threshold at mid code, and the CPU."""
    log, cpu = run_plain(folder, header, cells, "rx_single.sp")
    try:
        scale, alone = measure.read_columns(os.path.join(folder, "single_mid.dat"), 2)
        centre = measure.crossing(scale, alone[:, 0])
        vlt0 = measure.crossing(scale, alone[:, 1])
        ends = []
        for name in ("single_up.dat", "single_down.dat"):
            scale, end = measure.read_columns(os.path.join(folder, name), 1)
            ends.append(measure.crossing(scale, end[:, 0]))
        lsb, span = measure.dac_figures(centre, ends[0], ends[1], MAGNITUDE)
        tau = measure.input_tau(measure.parse_values(log, ["ratio_imag"])["ratio_imag"], TAU_FREQUENCY)
    except ValueError as error:
        fail(str(error))
    figures = {
        "vlt0_v": vlt0,
        "vlt0_headroom_mv": 1e3 * (vlt0 - VREF),
        "ros_tau_ps": 1e12 * tau,
        "dac_lsb_mv": 1e3 * lsb,
        "dac_range_mv": 1e3 * span,
    }
    return figures, centre, cpu


def solve_step(folder, header, cells, vdd, state, codes, bit, name):
    """One search step's operating point, trying each start of STEP_STARTS; returns the CPU."""
    cpu = 0.0
    errors = []
    for attempt, options in enumerate(STEP_STARTS):
        deck = f"rx_step_{bit}.sp" if attempt == 0 else f"rx_step_{bit}_start{attempt}.sp"
        path = os.path.join(folder, deck)
        with open(path, "w") as handle:
            handle.write(step_deck(header, cells, vdd, state, codes, bit, name, options))
        try:
            return cpu + spice_run.run(path, folder, [name])
        except spice_run.SimulationError as error:
            cpu += getattr(error, "cpu", 0.0)
            errors.append(str(error).splitlines()[0])
            print(f"rx bench: step {bit} start {attempt} failed, trying the next", file=sys.stderr)
    fail(f"step {bit}: no start found the operating point: " + "; ".join(errors))


def ngspice(folder, name, text, outputs=()):
    path = os.path.join(folder, name)
    with open(path, "w") as handle:
        handle.write(text)
    try:
        cpu = spice_run.run(path, folder, outputs)
    except spice_run.SimulationError as error:
        fail(str(error))
    with open(os.path.splitext(path)[0] + ".log") as handle:
        return handle.read(), cpu


def main():
    for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR"):
        if not os.environ.get(key):
            fail(f"{key} is not set")
    header = os.path.abspath(os.environ["SIGNOFF_HEADER"])
    cells = os.path.abspath(os.environ["SIGNOFF_NETLIST"])
    folder = os.environ["SIGNOFF_DIR"]
    os.makedirs(folder, exist_ok=True)
    vdd = supply(header)
    cpu = 0.0

    # mid-code sweep, search and sweep after trim in one session, then a deck for each step
    # from the first that the session did not finish
    for name in [f"step_{bit}.raw" for bit in range(6)] + ["mid.dat", "trim.dat", "trim_codes.dat"]:
        if os.path.exists(os.path.join(folder, name)):
            os.remove(os.path.join(folder, name))
    path = os.path.join(folder, "rx.sp")
    with open(path, "w") as handle:
        handle.write(netlist(header, cells, vdd) + "\n" + control(vdd))
    try:
        cpu += spice_run.run(path, folder, ["mid.dat", "step_5.raw", "step_0.raw", "trim.dat", "trim_codes.dat"])
        finished = True
    except spice_run.SimulationError as error:
        cpu += getattr(error, "cpu", 0.0)
        finished = False
        if not all(os.path.exists(os.path.join(folder, name)) for name in ("mid.dat", "step_5.raw")):
            fail(str(error))
        print(f"rx bench: the session stopped, going on with step decks ({str(error).splitlines()[0]})",
              file=sys.stderr)

    try:
        state = measure.read_last_point(os.path.join(folder, "step_5.raw"))
        calibrated = {"vddr_cal": state["v(vddr)"], "pg_cal": state["v(xv.pg)"]}
        shifts = [state["v(vref)"] - VREF]
        codes = decide(state, {i: 32 for i in range(1, DATA_BITS + 1)}, 5)
        in_session = True
        for bit in range(4, -1, -1):
            name = f"step_{bit}.raw"
            point = os.path.join(folder, name)
            in_session = in_session and os.path.exists(point)
            if in_session:
                solved = measure.read_last_point(point)
                in_session = holds_codes(solved, codes, bit, vdd)
                if not in_session:
                    print(f"rx bench: step {bit} of the session holds other codes, solving it again",
                          file=sys.stderr)
            if not in_session:
                cpu += solve_step(folder, header, cells, vdd, state, codes, bit, name)
                solved = measure.read_last_point(point)
            state = solved
            shifts.append(state["v(vref)"] - VREF)
            codes = decide(state, codes, bit)
        steps = [measure.signed_code(codes[i]) for i in range(1, DATA_BITS + 1)]
    except (KeyError, ValueError) as error:
        fail(f"offset search: {error}")
    print("trim codes " + " ".join(str(codes[i]) for i in range(1, DATA_BITS + 1)), file=sys.stderr)

    trimmed_in_session = finished and in_session
    if trimmed_in_session:
        try:
            trimmed_in_session = swept_codes(os.path.join(folder, "trim_codes.dat"), vdd) == codes
        except ValueError as error:
            fail(str(error))
        if not trimmed_in_session:
            print("rx bench: the session swept other codes after trim, sweeping again", file=sys.stderr)
    if not trimmed_in_session:
        _, spent = ngspice(folder, "rx_trim.sp", trim_deck(header, cells, vdd, codes), ["trim.dat", "trim_codes.dat"])
        cpu += spent
        try:
            if swept_codes(os.path.join(folder, "trim_codes.dat"), vdd) != codes:
                fail("the sweep after trim ran with other codes")
        except ValueError as error:
            fail(str(error))

    try:
        offsets = spread(list(range(1, RECEIVERS + 1)))
        scale, mid = measure.read_columns(os.path.join(folder, "mid.dat"), RECEIVERS)
        untrimmed = [measure.crossing(scale, mid[:, k]) + offsets[k + 1] for k in range(RECEIVERS)]

        offsets = spread(list(range(1, DATA_BITS + 1)))
        scale, trim = measure.read_columns(os.path.join(folder, "trim.dat"), DATA_BITS)
        trimmed = [measure.crossing(scale, trim[:, k]) + offsets[k + 1] for k in range(DATA_BITS)]
    except ValueError as error:
        fail(str(error))

    figures = {
        "threshold_error_mv": 1e3 * measure.worst_error(untrimmed, VREF),
        "trimmed_error_mv": 1e3 * measure.worst_error(trimmed, VREF),
        "strobe_threshold_mv": 1e3 * (untrimmed[STROBE - 1] - VREF),
        "vddr_v": calibrated["vddr_cal"],
        "pass_gate_v": calibrated["pg_cal"],
    }
    if not mismatch_sample():
        single, threshold, spent = single_figures(folder, header, cells)
        figures |= single
        cpu += spent
        try:
            sensitivity, spent = pulse_figures(folder, header, cells, vdd, threshold)
        except ValueError as error:
            fail(f"pulse sweep: {error}")
        figures |= sensitivity
        cpu += spent
    figures |= {
        "trim_steps_max": max(abs(step) for step in steps),
        "vref_cal_shift_mv": 1e3 * measure.worst_error(shifts, 0.0),
    }
    if not mismatch_sample():
        try:
            rising, falling, spent = prbs_run(folder, header, cells, vdd)
            figures |= prbs_figures(rising, falling)
        except ValueError as error:
            fail(str(error))
        cpu += spent
    figures["cpu_s"] = cpu
    for name, value in figures.items():
        print(f"{name} = {value:.4g}")


if __name__ == "__main__":
    main()

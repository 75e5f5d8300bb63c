#!/usr/bin/env python3
"""Block characterisation at one corner, written as the byte model's parameter file."""

import shutil
import sys
import time
from pathlib import Path
from typing import NamedTuple

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import dly  # noqa: E402
import lane_deck as deck  # noqa: E402
import spice_run  # noqa: E402
from measure.characterisation import (code_table, dac_lsb, decision_instant, delays_after,  # noqa: E402
                          delays_before, droop, format_params, launch_duty, level_at, on_slew_grid,
                          output_resistance, passing_time, plan_sweep, pulse_jump, repeat_spread,
                          sampled_response, sampler_decisions, settle_time, slope_at,
                          slowest_settling, state_flips, sweep_codes, sweep_crossing,
                          threshold_from_drop)
from char_program import ReceiverProgram, State  # noqa: E402
from measure.delay_line import load_positions, paired_delays, read_waves  # noqa: E402
from measure import (MeasureError, crossings, first_bit_time, mean_phase,  # noqa: E402
                     phase_offset, transition_times)
from measure import pulse  # noqa: E402

BENCH = Path(__file__).resolve().parent
UI = deck.UI
DT = UI / 32
VREF = 0.6
CODES = 128

# Model assumptions, stated with every rate the model estimates
RJ_RMS = 1.5e-12
NOISE_RMS = 1e-3

# Receiver random offset: the spread of the mid-code thresholds of all 180 receivers in the
# rx bench's fixed-seed mismatch run. About three quarters of its variance is common to the
# nine receivers of a sample (replica and error amplifier), which draws per bit do not keep.
OFFSET_SIGMA = 9.9e-3
OFFSET_SIGMA_RUN = "rx bench's 20 fixed-seed mismatch samples at tt on the schematic, nine receivers each"

# Transmitter: a frame of zeros, then a marked frame, d0 first
TX_MARKER = (1, 0, 1, 1, 0, 0, 1, 0)
TX_SETTLED = 7e-9
TX_LATENCY_MAX = 6.5e-9

# Driver inputs of the channel runs, each a ramp with the serialiser's edge
DRIVE_OHMS = 100.0
EVENT_START = 1e-9

# Line responses: the window must hold the settling to 2 mV with a quarter of it to spare
RESPONSE_SAMPLES = 96
WINDOW = RESPONSE_SAMPLES * DT
SETTLE_TOLERANCE = 2e-3
LEVEL_SPAN = 50e-12

# Receiver DC program: sweep spans around the expected thresholds, and the two pads at
# which each code's drop across R_os is taken, from the expected threshold. The mid-code
# threshold sits 6.8 mV above vref at sf_hot, so every sweep spans 12 mV either side.
MID_SPAN = 12e-3
CHECK_SPAN = 12e-3
CHECK_CODES = (63, 31)
CHECK_TOLERANCE = 1e-3
REFERENCE_STEP = 0.01
REFERENCE_SPAN = 12e-3
PARKED = (20e-3, 10e-3)
CODE_ORDER = tuple(range(31, -1, -1)) + tuple(range(32, 64))

# Receiver transient: VDDR start-up in calibration, mission mode, then eight pads falling
OTHER_FIRST_STAGES = 8
ENABLE_AT = 5e-9
LOGIC_EDGE = 50e-12
MISSION_AT = 0.5e-6
DRIVE_AFTER = 1e-9
FALL_AT = 0.65e-6
MISSION_SPAN = 20e-9
MISSION_DRIFT = 2e-3
FALL_AFTER = 1.5e-9
RX_MAX_STEP = 10e-9
VDDR_TOLERANCE = 2e-3
VDDR_TAIL = 0.15e-6

# The eight calibrating receivers sit within a fraction of a millivolt of their trip point and
# may flip together late in calibration (382 ns at tt, 1.26 V, -40 C), which kicks VDDR by up
# to 4 mV for about 20 ns. The checked tail therefore starts at least VDDR_KICK after their last
# flip and must still last VDDR_QUIET.
VDDR_KICK = 50e-9
VDDR_QUIET = 50e-9

# Receiver delay: pad ramps at multiples of the real pad slew
SLEW_FACTORS = (0.5, 0.7, 1.0, 1.4, 2.0)
EDGE_HOLD = 1.0e-9

# Receiver pulse term: ladders of isolated pulses at two amplitudes past the mission threshold,
# each edge the driver's whole 20-80 % edge of 55 ps from rest to peak as in the rx bench. The
# larger amplitude's ladder sits lower. Each ladder steps by about 40 %, and the narrowest pulse
# taken stands for its amplitude, which keeps the model on the safe side. A pulse's output has
# settled again 0.8 ns after it at every corner.
PULSE_AMPLITUDES = (0.3, 0.12)
PULSE_LADDERS = (100e-12 * 1.38 ** np.arange(7), 250e-12 * 1.39 ** np.arange(6))
PULSE_RAMP = 55e-12 / 0.6
PULSE_GAP = 0.8e-9
PULSE_START = 0.3e-9

# Strobe: codes 0 and 127 first, on a coarser time step, only to time the sweep's load
# switches. Code 0 takes 2.2 ns at ss_hot, so with three periods the static run showed only two
# output pulses, the first still disturbed by the start, and failed its drift check. The sweep's
# 9 ps step keeps every measured code within 2.7 ps of a converged run (trtol 1, 5 ps) at tt and
# 2.3 ps at ss_hot, where 10 ps left 3.7 ps at tt.
STATIC_PERIODS = 4
STATIC_DRAIN = (4e-9, 7e-9)
STATIC_STEP = 20e-12
STATIC_DRIFT = 10e-12
SWEEP_STEP = 9e-12
STATIC_AGREEMENT = 50e-12

# Strobe sweep: every twelfth code measured on both clock phases and the rest interpolated. At
# the 10 ps step of commit 0216f0e the strobe tables of every code stayed within 1.0 ps of those
# from every eighth code at tt and 1.3 ps at ss_hot, where every sixteenth code left 2.0 ps at
# code 8 and every fourteenth 1.7 ps.
SWEEP_CODE_STEP = 12
SWEEP_WARMUP = 3
SWEEP_TAIL = 2
SWEEP_REPEAT = 3e-12

# Sampler decision: one data edge a clock period, coarse sweep then fine around the boundary
SAMPLER_PERIOD = 1e-9
SAMPLER_START = 1e-9
COARSE_OFFSETS = np.arange(-60e-12, 160e-12 + 1e-15, 10e-12)
FINE_SPAN = 6e-12
FINE_STEP = 0.5e-12
# Near balance the sampler decided 42.4 and 42.9 ps old and 43.4 ps new at sf_hot, so decisions
# may disagree over two fine steps at the boundary. The measured offsets step by 0.47 to 0.54 ps
# for a planned 0.5 ps at the five corners, so two steps measure up to 1.1 ps.
OFFSET_SCATTER = 0.1e-12
METASTABLE = 2 * FINE_STEP + OFFSET_SCATTER
DECIDE_AFTER = 0.8e-9

# Divider
DIVIDER_PERIODS = 12
DIVIDER_SETTLE = 4


class CharacterisationError(spice_run.SimulationError):
    """A characterisation part whose simulation or measurement failed."""


class Characterised(NamedTuple):
    """The model's parameters, and the DQ driver's r_out, edge_20_80 and launch0 for the lane."""
    params: dict
    driver: dict


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def pwl_line(name, node, points):
    return f"v{name} {node} 0 {deck.pwl(points)}"


def ramp_points(edges, low, high, initial):
    """PWL points of a wave that starts at initial (low or high) and ramps at each (centre, width)."""
    level = initial
    points = [(0.0, level)]
    for centre, width in edges:
        target = high if level == low else low
        points += [(centre - width / 2, level), (centre + width / 2, target)]
        level = target
    return points


def clock_points(first, count, period, width, vdd):
    edges = []
    for rise in first + period * np.arange(count):
        edges += [(rise, width), (rise + period / 2, width)]
    return ramp_points(edges, 0.0, vdd, 0.0)


def table_source(name, node, steps, values, control="v(step)"):
    """B source whose value follows `values` against the DC program's step variable."""
    points = []
    for index, (step, value) in enumerate(zip(steps, values)):
        inside = 0 < index < len(values) - 1
        if inside and values[index - 1] == value == values[index + 1]:
            continue
        points.append(f"{step:g}, {value:.6g}")
    rows = [", ".join(points[k:k + 8]) for k in range(0, len(points), 8)]
    body = ",\n+ ".join(rows)
    return f"b{name} {node} 0 v = pwl({control},\n+ {body})"


def program_sources(table):
    """B sources of a DC program's columns: os5..os0, the pad and vref."""
    steps = np.arange(table.shape[0])
    nodes = ("os5", "os4", "os3", "os2", "os1", "os0", "p0_src", "vref_src")
    return [table_source(node.split("_")[0], node, steps, table[:, column])
            for column, node in enumerate(nodes)]


class Characterisation:
    """One corner's runs, in dependency order, with the CPU that each part used."""

    def __init__(self, corner, report=emit):
        self.corner = corner
        self.vdd = corner.vdd
        self.folder = Path(corner.folder) / "char"
        self.folder.mkdir(parents=True, exist_ok=True)
        self.report = report
        self.cpu = {}
        # The decks take the supply from the header's vdd parameter, so the header goes in whole.
        lines = ["* corner models, cells, parents and channel", f".include {corner.header}",
                 f".include {corner.netlist}",
                 *(f".include {deck.ROOT / 'spice' / (name + '.sp')}" for name in deck.PARENTS),
                 f".include {deck.ROOT / 'channel' / 'interposer.sp'}"]
        (self.folder / "char_corner.inc").write_text("\n".join(lines) + "\n")

    # running a fixed deck with its data include

    def simulate(self, name, data_lines, run=None):
        """Copy the fixed deck, write its data include and run it; run names the copy and its log."""
        run = run or name
        output = self.folder / f"{name}.txt"
        shutil.copy(BENCH / f"{name}.sp", self.folder / f"{run}.sp")
        (self.folder / f"{name}_data.inc").write_text("\n".join(data_lines) + "\n")
        output.unlink(missing_ok=True)
        cpu = spice_run.run(self.folder / f"{run}.sp", self.folder, outputs=[output.name])
        return cpu, read_waves(output)

    def part(self, name, function, *args):
        started = time.process_time()
        try:
            result, spice_cpu = function(*args)
        except (spice_run.SimulationError, MeasureError, ValueError) as error:
            raise CharacterisationError(f"{name} failed: {error}") from None
        self.cpu[name] = spice_cpu + time.process_time() - started
        return result

    # serialiser latency and strobe launch

    def transmitter(self):
        vdd = self.vdd
        bits = np.array([0] * 8 + list(TX_MARKER), dtype=np.uint8)
        stop = deck.CLOCK_START + bits.size / 8 * deck.FRAME + TX_LATENCY_MAX
        data = [*deck.bench_clocks(vdd), *deck.data_inputs(list(bits), vdd, deck.CLOCK_START),
                f".csparam tx_stop={stop:.6e}"]
        cpu, waves = self.simulate("char_tx", data)
        currents = spice_run.measures((self.folder / "char_tx.log").read_text(errors="replace"),
                                      ["i(vup)", "i(vdown)"])
        t = waves.time
        serial = waves.vector("v(xtxd.ser)")
        strobe = waves.vector("v(xtxs.ser)")
        pad = waves.vector("v(dq_near)")

        # the frame of zeros is taken on the ck250 edge at CLOCK_START
        clock = crossings(t, waves.vector("v(ck250)"), vdd / 2, "rising")
        if clock.size == 0:
            raise MeasureError("ck250 never rises")
        take = clock[np.argmin(np.abs(clock - deck.CLOCK_START))]
        first, errors = first_bit_time(t, serial, vdd / 2, bits, TX_SETTLED, UI, min_overlap=bits.size)
        if errors:
            raise MeasureError(f"the serialiser output carries {errors} wrong bits")

        launched = crossings(t, strobe, vdd / 2, "both")
        launched = launched[launched > TX_SETTLED]
        offset = phase_offset(mean_phase(launched, UI), np.mod(first, UI), UI) * UI
        strobe_rises, strobe_falls = (edges[edges > TX_SETTLED] for edges in
                                      (crossings(t, strobe, vdd / 2, kind) for kind in ("rising", "falling")))
        duty = launch_duty(strobe_rises, strobe_falls, UI)
        high_first = float(np.interp(first + UI / 2, t, strobe)) > vdd / 2

        late = t > TX_SETTLED
        rising, falling = transition_times(t[late], serial[late], 0.2 * vdd, 0.8 * vdd, UI)
        if rising.size == 0 or falling.size == 0:
            raise MeasureError("the serialiser output never switches both ways")

        # the driver at its pad, for the lane's deck and its neighbours
        launch0, errors = first_bit_time(t, pad, vdd / 2, bits, TX_SETTLED, UI, min_overlap=bits.size)
        if errors:
            raise MeasureError(f"the DQ pad carries {errors} wrong bits")
        pad_rising, pad_falling = transition_times(t[late], pad[late], 0.2 * vdd, 0.8 * vdd, UI)
        if pad_rising.size == 0 or pad_falling.size == 0:
            raise MeasureError("the DQ pad never switches both ways")
        r_up, r_down = output_resistance(vdd, currents["i(vup)"], currents["i(vdown)"])
        driver = {"r_out": (r_up + r_down) / 2, "r_up": r_up, "r_down": r_down,
                  "edge_20_80": float(np.mean(np.concatenate((pad_rising, pad_falling)))),
                  "launch0": launch0}
        return {"tx_latency": first - take, "dqs_tx_offset": offset, "dqs_tx_duty": duty,
                "dqs_high_first": high_first,
                "edge": float(np.mean(np.concatenate((rising, falling)))), "driver": driver}, cpu

    # line and coupling responses

    def line(self, edge):
        vdd = self.vdd
        ramp = edge / 0.6
        events = EVENT_START + WINDOW * np.arange(4)
        stop = events[-1] + WINDOW + 2 * DT
        victim = ramp_points([(events[0], ramp), (events[1], ramp)], 0.0, vdd, 0.0)
        neighbour = ramp_points([(events[2], ramp), (events[3], ramp)], 0.0, vdd, 0.0)
        data = [pwl_line("d_v", "d_v_src", victim), f"rd_v d_v_src d_v {DRIVE_OHMS}",
                pwl_line("d_a", "d_a_src", neighbour), f"rd_a d_a_src d_a {DRIVE_OHMS}",
                "vd_c d_c_src 0 0", f"rd_c d_c_src d_c {DRIVE_OHMS}",
                f".csparam line_stop={stop:.6e}"]
        cpu, waves = self.simulate("char_line", data)
        t = waves.time
        far = waves.vector("v(v_far)")

        starts = []
        for node, edges in (("v(d_v)", events[:2]), ("v(d_a)", events[2:])):
            found = crossings(t, waves.vector(node), vdd / 2, "both")
            for planned in edges:
                near = found[np.abs(found - planned) < ramp]
                if near.size != 1:
                    raise MeasureError(f"{node} does not cross mid-rail once near {planned:.4g} s")
                starts.append(float(near[0]))

        names = ("line_rise", "line_fall", "couple_rise", "couple_fall")
        levels = [level_at(t, far, start, LEVEL_SPAN) for start in starts]
        responses = {name: sampled_response(t, far, start, DT, RESPONSE_SAMPLES, level)
                     for name, start, level in zip(names, starts, levels)}
        settle, slowest = slowest_settling(list(responses.values()), DT, SETTLE_TOLERANCE)
        if settle > 0.75 * WINDOW:
            raise MeasureError(f"{names[slowest]} takes {settle * 1e12:.0f} ps to settle within "
                               f"{SETTLE_TOLERANCE * 1e3:.0f} mV, too long for its window")

        slew_rise, cross_rise = slope_at(t, far, VREF, "rising", after=starts[0])
        slew_fall, cross_fall = slope_at(t, far, VREF, "falling", after=starts[1])

        # the victim's receiver is loaded as the strobe receiver
        output = waves.vector("v(rxp_v)")
        front = [delays_after([cross], crossings(t, output, vdd / 2, kind), WINDOW)[0]
                 for cross, kind in ((cross_rise, "rising"), (cross_fall, "falling"))]
        rising, falling = transition_times(t, output, 0.2 * vdd, 0.8 * vdd, UI)
        if rising.size == 0 or falling.size == 0:
            raise MeasureError("the receiver output never switches both ways")
        return {**responses, "pad_low": levels[0], "pad_high": levels[1],
                "slew_rise": slew_rise, "slew_fall": -slew_fall,
                "delay_rise": cross_rise - starts[0], "delay_fall": cross_fall - starts[1],
                "settle": settle, "strobe_rise": front[0], "strobe_fall": front[1],
                "strobe_edge": float(np.mean(np.concatenate((rising, falling))))}, cpu

    # receiver threshold against offset code

    def threshold(self):
        program = ReceiverProgram(State(pad=0.0))
        program.build_codes(CODE_ORDER, CHECK_CODES, MID_SPAN, CHECK_SPAN, PARKED,
                            (("reference_high", VREF + REFERENCE_STEP),
                             ("reference_low", VREF - REFERENCE_STEP)), REFERENCE_SPAN)
        table, index = program.expanded(self.vdd)
        data = ["vstep step 0 0", *program_sources(table), f".csparam last_step={table.shape[0] - 1}"]
        cpu, sweep = self.simulate("char_threshold", data)
        if sweep.time.size != table.shape[0] or np.any(sweep.time != np.arange(table.shape[0])):
            raise MeasureError("the DC program did not run every step")
        pad, gate, output, vddr = (sweep.vector(name)
                                   for name in ("v(pad0)", "v(xrx0.gin)", "diff", "v(vddr)"))
        found = {}
        for name in program.segments:
            inputs, outputs, gates, supply = program.segment(name, index, pad, output, gate, vddr)
            found[name] = sweep_crossing(inputs, outputs, {"gate": gates, "vddr": supply})
        high, low = found["reference_high"], found["reference_low"]
        if abs(high["vddr"] - low["vddr"]) < 1e-3:
            raise MeasureError("vref does not move VDDR")
        drops = {code: (pad[index[steps]], pad[index[steps]] - gate[index[steps]])
                 for code, steps in program.code_steps.items()}
        own = {code: threshold_from_drop(found["mid"]["gate"], *drops[code]) for code in CHECK_CODES}
        check = max(abs(found[f"check{code}"]["at"] - own[code]) for code in CHECK_CODES)
        if check > CHECK_TOLERANCE:
            raise MeasureError(f"rail-code thresholds from R_os and from full sweeps differ by "
                               f"{check * 1e3:.2f} mV")
        return {"drops": drops, "mid": found["mid"], "check": check,
                "per_vddr": (high["at"] - low["at"]) / (high["vddr"] - low["vddr"])}, cpu

    # VDDR start-up and droop on nine first stages

    def receiver(self, line):
        vdd = self.vdd
        low, high = line["pad_low"], line["pad_high"]
        fall = (high - low) / ((line["slew_rise"] + line["slew_fall"]) / 2)
        enable = [(0.0, 0.0), (ENABLE_AT, 0.0), (ENABLE_AT + LOGIC_EDGE, vdd)]
        calibration = [(0.0, vdd), (MISSION_AT, vdd), (MISSION_AT + LOGIC_EDGE, 0.0)]
        driven = MISSION_AT + DRIVE_AFTER
        others = [(0.0, VREF), (driven, VREF), (driven + fall, high),
                  (FALL_AT - fall / 2, high), (FALL_AT + fall / 2, low)]
        data = [pwl_line("en", "en_src", enable), f"ren en_src en {DRIVE_OHMS}",
                pwl_line("cal", "cal_src", calibration), f"rcal cal_src cal {DRIVE_OHMS}",
                pwl_line("other", "other_src", others),
                f".csparam rx_stop={FALL_AT + FALL_AFTER:.6e}",
                f".csparam rx_max_step={RX_MAX_STEP:.6e}"]
        cpu, waves = self.simulate("char_rx", data)
        t = waves.time
        vddr = waves.vector("v(vddr)")

        enabled = crossings(t, waves.vector("v(en)"), vdd / 2, "rising")
        if enabled.size != 1:
            raise MeasureError("en does not rise once")
        before = t < MISSION_AT
        outputs = [waves.vector(f"cal{index}")[before] for index in range(1, OTHER_FIRST_STAGES + 1)]
        flips = state_flips(t[before], outputs, enabled[0], MISSION_AT, 0.1 * vdd)
        settle, calibration_level = settle_time(t[before], vddr[before], enabled[0], VDDR_TOLERANCE,
                                                VDDR_TAIL, flips, VDDR_KICK, VDDR_QUIET)
        starts = FALL_AT - fall / 2
        mission_level = level_at(t, vddr, starts, MISSION_SPAN)
        drift = abs(level_at(t, vddr, starts - MISSION_SPAN, MISSION_SPAN) - mission_level)
        if drift > MISSION_DRIFT:
            raise MeasureError(f"VDDR still moves by {drift * 1e3:.2f} mV before the pads fall")
        fell = crossings(t, waves.vector("v(pad1)"), VREF, "falling")
        fell = fell[fell > starts]
        if fell.size == 0:
            raise MeasureError("the other pads never fall")
        peak, mean = droop(t, vddr, starts, fell[0], UI)
        return {"settle": settle, "calibration": calibration_level, "mission": mission_level,
                "droop": peak, "droop_mean": mean}, cpu

    @staticmethod
    def thresholds(codes, vddr):
        """Every code's pad threshold on a VDDR of the nine-stage bench.

        The gate trip point moves with VDDR as the mid-code threshold does against VDDR when
        vref moves it, and each code adds its own drop across R_os.
        """
        trip = codes["mid"]["gate"] + codes["per_vddr"] * (vddr - codes["mid"]["vddr"])
        return np.array([threshold_from_drop(trip, *codes["drops"][code]) for code in range(64)])

    # receiver delay against pad slew

    def delay(self, line, threshold, threshold_down):
        """Delay tables of the receiver at mid code and at code 0, on one slew grid."""
        vdd = self.vdd
        low, high = line["pad_low"], line["pad_high"]
        real = (line["slew_rise"] + line["slew_fall"]) / 2
        edges, when = [], EVENT_START
        for factor in SLEW_FACTORS:
            width = (high - low) / (factor * real)
            for _ in range(2):
                edges.append((when + width / 2, width))
                when += width + EDGE_HOLD
        data = [pwl_line("ramp", "pad_src", ramp_points(edges, low, high, low)),
                f".csparam delay_stop={when:.6e}"]
        cpu, waves = self.simulate("char_delay", data)
        t = waves.time

        def measured(pad, output, level):
            slews = {"rising": [], "falling": []}
            delays = {"rising": [], "falling": []}
            for index, (centre, width) in enumerate(edges):
                kind = "rising" if index % 2 == 0 else "falling"
                slew, crossing = slope_at(t, pad, level, kind, after=centre - width)
                delays[kind].append(delays_after([crossing], crossings(t, output, 0.0, kind), EDGE_HOLD)[0])
                slews[kind].append(abs(slew))
            return slews, delays

        slews, delays = measured(waves.vector("v(pad)"), waves.vector("diff"), threshold)
        slew = np.sqrt(np.array(slews["rising"]) * np.array(slews["falling"]))
        rise = on_slew_grid(slew, slews["rising"], delays["rising"])
        fall = on_slew_grid(slew, slews["falling"], delays["falling"])
        slews_down, delays_down = measured(waves.vector("v(pad_down)"), waves.vector("diff_down"),
                                           threshold_down)
        rise_down = on_slew_grid(slew, slews_down["rising"], delays_down["rising"])
        fall_down = on_slew_grid(slew, slews_down["falling"], delays_down["falling"])
        at_real = SLEW_FACTORS.index(1.0)

        rising, falling = transition_times(t, waves.vector("v(rxp)"), 0.2 * vdd, 0.8 * vdd, UI)
        if rising.size == 0 or falling.size == 0:
            raise MeasureError("rxp never switches both ways")
        return {"slew": slew, "rise": rise, "fall": fall, "rise_down": rise_down, "fall_down": fall_down,
                "rise_real": float(rise[at_real]), "fall_real": float(fall[at_real]),
                "rise_down_real": float(rise_down[at_real]), "fall_down_real": float(fall_down[at_real]),
                "output_edge": float(np.mean(np.concatenate((rising, falling))))}, cpu

    # isolated pulses: the model's dead time and area past the threshold, rising and falling

    def pulse(self, threshold):
        vdd = self.vdd
        receivers = []
        for sense, base in ((1, 0.0), (-1, vdd)):
            for amplitude, ladder in zip(PULSE_AMPLITUDES, PULSE_LADDERS):
                receivers.append((sense, base, amplitude, ladder))
        data, windows, stop = [], [], 0.0
        for number, (sense, base, amplitude, ladder) in enumerate(receivers, start=1):
            points, spans, when = [(0.0, base)], [], PULSE_START
            for width in ladder:
                shape = pulse.pulse_points(base, threshold, amplitude, width, when, PULSE_RAMP)
                points += shape[1:]
                spans.append((when, shape[-1][0] + PULSE_GAP))
                when = shape[-1][0] + PULSE_GAP
            data.append(pwl_line(f"p{number}", f"p{number}_src", points))
            windows.append(spans)
            stop = max(stop, when)
        data.append(f".csparam pulse_stop={stop + 10e-12:.6e}")
        cpu, waves = self.simulate("char_pulse", data)

        fitted = {}
        for number, (sense, base, amplitude, ladder) in enumerate(receivers, start=1):
            output = waves.vector(f"d{number}")
            taken = [pulse.taken(waves.time, output, start, end, sense * vdd / 2)
                     for start, end in windows[number - 1]]
            fitted.setdefault(sense, []).append((amplitude, pulse.boundary_width(ladder, taken)))
        result = {}
        for sense, base in ((1, 0.0), (-1, vdd)):
            dead, area = pulse.fit_area(fitted[sense], base, threshold, PULSE_RAMP, DT)
            result[sense] = {"dead": dead, "area": area, "boundaries": fitted[sense]}
        return result, cpu

    # strobe delay line and clock split over a sweep of the codes

    def strobe_data(self, points, select_lines, stop, step):
        return [pwl_line("in", "in_src", points), f"rin in_src in {dly.STROBE_OHMS}", *select_lines,
                f".csparam strobe_stop={stop:.6e}", f".csparam strobe_max_step={step:.3e}"]

    def strobe(self, edge):
        vdd = self.vdd
        ramp = edge / 0.6
        band = 0.1 * vdd
        loads = load_positions(self.corner.netlist.read_text())
        missing = [bit for bit in range(CODES - 1) if bit not in loads]
        if missing:
            raise MeasureError(f"no load found for select bits {missing[:5]}")

        # codes 0 and 127 in one run, the strobe stopped and drained in between
        span = STATIC_PERIODS * dly.PERIOD
        switch = dly.STROBE_START + span + STATIC_DRAIN[0]
        restart = switch + dly.PERIOD / 2
        stop = restart + span + STATIC_DRAIN[1]
        points = (clock_points(dly.STROBE_START, STATIC_PERIODS, dly.PERIOD, ramp, vdd)
                  + clock_points(restart, STATIC_PERIODS, dly.PERIOD, ramp, vdd)[1:])
        select = deck.pwl([(0.0, 0.0), (switch, 0.0), (switch + dly.SELECT_EDGE, vdd)])
        selects = [f"vsel{bit} sel{bit} 0 {select}" for bit in range(CODES - 1)]
        cpu_static, waves = self.simulate("char_strobe", self.strobe_data(points, selects, stop, STATIC_STEP),
                                          run="char_strobe_static")
        t = waves.time
        rises = {node: crossings(t, waves.vector(node), vdd / 2, "rising", hysteresis=band)
                 for node in ("v(in)", "v(line)", "v(clke)", "v(clko)")}
        static = {}
        for code, (begin, end) in ((0, (0.0, switch)), (CODES - 1, (switch, t[-1]))):
            found = {node: times[(times > begin) & (times < end)] for node, times in rises.items()}
            if max(times[-1] for times in found.values()) > end - dly.DRAIN_MARGIN:
                raise MeasureError(f"code {code}: the strobe does not drain in its part of the run")
            clke = paired_delays(found["v(in)"], found["v(clke)"], 2)
            if abs(clke[1] - clke[0]) > STATIC_DRIFT:
                raise MeasureError(f"code {code}: delay still moving ({(clke[1] - clke[0]) * 1e12:.1f} ps)")
            static[code] = {"line": paired_delays(found["v(in)"], found["v(line)"], 1)[0],
                            "clke": clke[1]}

        # the sweep, each code seen by a rising and a falling edge
        inverted = np.array([loads[bit].inverted for bit in range(CODES - 1)])
        fractions = np.array([loads[bit].fraction for bit in range(CODES - 1)])
        sets, seen, switches = plan_sweep(inverted, sweep_codes(SWEEP_CODE_STEP, CODES),
                                          SWEEP_WARMUP, SWEEP_TAIL)
        changes = [[] for _ in range(CODES - 1)]
        for after, bit in switches:
            entry = dly.STROBE_START + after / 2 * dly.PERIOD
            passing = passing_time(fractions, sets[after], bit, static[0]["line"],
                                   static[CODES - 1]["line"])
            changes[bit].append((entry + passing + dly.SWITCH_AFTER_EDGE, True))
        selects = [f"vsel{bit} sel{bit} 0 {deck.pwl(dly.select_points(False, changes[bit], vdd))}"
                   for bit in range(CODES - 1)]
        cycles = len(seen) // 2
        stop = dly.STROBE_START + cycles * dly.PERIOD + static[CODES - 1]["clke"] + 2 * dly.PERIOD
        points = clock_points(dly.STROBE_START, cycles, dly.PERIOD, ramp, vdd)
        cpu, waves = self.simulate("char_strobe", self.strobe_data(points, selects, stop, SWEEP_STEP))
        t = waves.time
        edges = {name: crossings(t, waves.vector(node), vdd / 2, kind, hysteresis=band)
                 for name, node, kind in (("in_rise", "v(in)", "rising"), ("in_fall", "v(in)", "falling"),
                                          ("clke", "v(clke)", "rising"), ("clko", "v(clko)", "rising"))}
        if max(edges["clke"][-1], edges["clko"][-1]) > t[-1] - dly.DRAIN_MARGIN:
            raise MeasureError("the last clock edge comes too close to the end of the run")

        # Every period from the first measured one goes into the pulse check, moves included.
        # A move of 16 codes adds about 330 ps at ss_hot, so each delay is checked against the
        # line's mean step times the loads on at its edge.
        begin = min(edge for edge, code in enumerate(seen) if code is not None) // 2
        per_load = (static[CODES - 1]["clke"] - static[0]["clke"]) / (CODES - 1)
        tables = {}
        for name, start, phase in (("clke", "in_rise", 0), ("clko", "in_fall", 1)):
            delays = paired_delays(edges[start], edges[name], cycles - begin)
            loads_on = [np.count_nonzero(sets[2 * q + phase]) for q in range(begin, cycles)]
            jump = pulse_jump(delays, per_load * np.array(loads_on), dly.PERIOD / 4)
            if jump is not None:
                raise MeasureError(f"{name} lost or gained a pulse near period {begin + jump + 1}")
            codes = np.array([seen[2 * q + phase] for q in range(begin, cycles)], dtype=object)
            clean = np.array([code is not None for code in codes])
            spread = repeat_spread(codes[clean].astype(int), delays[clean])
            if spread > SWEEP_REPEAT:
                raise MeasureError(f"{name}: one code measured twice differs by {spread * 1e12:.1f} ps")
            tables[name] = code_table(codes[clean].astype(int), delays[clean], CODES)
        even, interpolated_even = tables["clke"]
        odd, interpolated_odd = tables["clko"]
        for code in (0, CODES - 1):
            if abs(even[code] - static[code]["clke"]) > STATIC_AGREEMENT:
                raise MeasureError(f"code {code}: the sweep gives {even[code] * 1e12:.1f} ps, "
                                   f"the static run {static[code]['clke'] * 1e12:.1f} ps")

        rising, falling = transition_times(t, waves.vector("v(clke)"), 0.2 * vdd, 0.8 * vdd, UI)
        if rising.size == 0 or falling.size == 0:
            raise MeasureError("clke never switches both ways")
        return {"even": even, "odd": odd, "interpolated_even": interpolated_even.size,
                "interpolated_odd": interpolated_odd.size,
                "clock_edge": float(np.mean(np.concatenate((rising, falling))))}, cpu_static + cpu

    # sampler decision instant

    def sampler_sweep(self, run, offsets, clock_edge, data_edge):
        vdd = self.vdd
        planned = np.repeat(offsets, 2)
        cycles = planned.size
        data_ramp = data_edge / 0.6
        clock_rises = SAMPLER_START + SAMPLER_PERIOD * np.arange(cycles + 1)
        data_edges = [(rise + offset, data_ramp) for rise, offset in zip(clock_rises, planned)]
        stop = clock_rises[-1] + SAMPLER_PERIOD / 2
        data = [pwl_line("clk", "clk_src", clock_points(SAMPLER_START, cycles + 1, SAMPLER_PERIOD,
                                                        clock_edge / 0.6, vdd)),
                f"rclk clk_src clk {deck.CLOCK_OHMS}",
                pwl_line("inp", "inp_src", ramp_points(data_edges, 0.0, vdd, 0.0)),
                f"rinp inp_src inp {DRIVE_OHMS}",
                pwl_line("inn", "inn_src", ramp_points(data_edges, 0.0, vdd, vdd)),
                f"rinn inn_src inn {DRIVE_OHMS}",
                f".csparam sampler_stop={stop:.6e}"]
        cpu, waves = self.simulate("char_sampler", data, run=run)
        measured, took_new = sampler_decisions(waves.time, waves.vector("v(clk)"), waves.vector("data"),
                                               waves.vector("v(q)"), vdd, cycles, DECIDE_AFTER)
        if np.max(np.abs(measured - planned)) > data_ramp:
            raise MeasureError("data edges do not line up with the clock edges planned")
        return (decision_instant(measured[0::2], took_new[0::2], METASTABLE),
                decision_instant(measured[1::2], took_new[1::2], METASTABLE)), cpu

    def sampler(self, clock_edge, data_edge):
        coarse, cpu_coarse = self.sampler_sweep("char_sampler_coarse", COARSE_OFFSETS,
                                                clock_edge, data_edge)
        offsets = np.arange(min(coarse) - FINE_SPAN, max(coarse) + FINE_SPAN + FINE_STEP / 2, FINE_STEP)
        (rise, fall), cpu_fine = self.sampler_sweep("char_sampler_fine", offsets, clock_edge, data_edge)
        return {"rise": rise, "fall": fall, "decision": (rise + fall) / 2}, cpu_coarse + cpu_fine

    # divider

    def divider(self, clock_edge):
        vdd = self.vdd
        release = dly.RESET_RELEASE
        stop = SAMPLER_START + DIVIDER_PERIODS * dly.PERIOD
        data = [pwl_line("clko", "clko_src", clock_points(SAMPLER_START, DIVIDER_PERIODS, dly.PERIOD,
                                                          clock_edge / 0.6, vdd)),
                f"rclko clko_src clko {deck.CLOCK_OHMS}",
                pwl_line("rst", "rst", [(0.0, vdd), (release, vdd), (release + LOGIC_EDGE, 0.0)]),
                f".param clk4_load={dly.CLK4_LOAD:.4e}",
                f".csparam divider_stop={stop:.6e}"]
        cpu, waves = self.simulate("char_divider", data)
        t = waves.time
        clock = crossings(t, waves.vector("v(clko)"), vdd / 2, "rising")
        divided = crossings(t, waves.vector("v(div4)"), vdd / 2, "rising", hysteresis=0.1 * vdd)
        divided = divided[divided > SAMPLER_START + DIVIDER_SETTLE * dly.PERIOD]
        if divided.size < 2:
            raise MeasureError("rx_clk4 does not toggle")
        delays = delays_before(clock, divided, dly.PERIOD)
        return {"delay": float(np.mean(delays)), "spread": float(np.ptp(delays))}, cpu

    # the whole corner

    def run(self):
        report = self.report

        tx = self.part("transmitter", self.transmitter)
        report("tx_latency_ps", tx["tx_latency"] * 1e12)
        report("dqs_tx_offset_ps", tx["dqs_tx_offset"] * 1e12)
        report("dqs_tx_duty_ps", tx["dqs_tx_duty"] * 1e12)
        report("tx_input_edge_ps", tx["edge"] * 1e12)

        line = self.part("line", self.line, tx["edge"])
        report("pad_low_mv", line["pad_low"] * 1e3)
        report("pad_swing_mv", (line["pad_high"] - line["pad_low"]) * 1e3)
        report("line_delay_rise_ps", line["delay_rise"] * 1e12)
        report("line_delay_fall_ps", line["delay_fall"] * 1e12)
        report("pad_slew_rise_v_per_ns", line["slew_rise"] * 1e-9)
        report("pad_slew_fall_v_per_ns", line["slew_fall"] * 1e-9)
        report("couple_peak_mv", max(np.abs(line["couple_rise"]).max(),
                                     np.abs(line["couple_fall"]).max()) * 1e3)
        report("line_settle_ps", line["settle"] * 1e12)

        codes = self.part("threshold", self.threshold)
        receiver = self.part("receiver", self.receiver, line)
        try:
            thresholds = self.thresholds(codes, receiver["calibration"])
            mission_codes = self.thresholds(codes, receiver["mission"])
            mission, mission_down = mission_codes[32], mission_codes[0]
            lsb = dac_lsb(thresholds)
        except MeasureError as error:
            raise CharacterisationError(f"threshold failed: {error}") from None
        sso = -receiver["droop"] / OTHER_FIRST_STAGES * codes["per_vddr"]
        report("rx_threshold_mid_mv", (thresholds[32] - VREF) * 1e3)
        report("rx_lsb_mv", lsb * 1e3)
        report("rx_range_up_mv", (thresholds[63] - thresholds[32]) * 1e3)
        report("rx_range_down_mv", (thresholds[32] - thresholds[31]) * 1e3)
        report("rx_rail_check_mv", codes["check"] * 1e3)
        report("rx_mission_shift_mv", (mission - thresholds[32]) * 1e3)
        report("rx_threshold_per_vddr", codes["per_vddr"])
        report("vddr_calibration_v", receiver["calibration"])
        report("vddr_mission_v", receiver["mission"])
        report("vddr_settle_ns", receiver["settle"] * 1e9)
        report("sso_droop_mv", receiver["droop"] * 1e3)
        report("sso_droop_mean_mv", receiver["droop_mean"] * 1e3)
        report("rx_sso_mv", sso * 1e3)

        delay = self.part("delay", self.delay, line, mission, mission_down)
        report("rx_delay_rise_ps", delay["rise_real"] * 1e12)
        report("rx_delay_fall_ps", delay["fall_real"] * 1e12)
        report("rx_duty_error_ps", (delay["rise_real"] - delay["fall_real"]) * 1e12)
        report("rx_delay_rise_down_ps", delay["rise_down_real"] * 1e12)
        report("rx_delay_fall_down_ps", delay["fall_down_real"] * 1e12)

        pulses = self.part("pulse", self.pulse, mission)
        for sense, name in ((1, "rise"), (-1, "fall")):
            report(f"rx_pulse_dead_{name}_ps", pulses[sense]["dead"] * 1e12)
            report(f"rx_pulse_area_{name}_mv_ns", pulses[sense]["area"] * 1e12)
            for amplitude, width in pulses[sense]["boundaries"]:
                report(f"rx_pulse_{name}_{amplitude * 1e3:.0f}mv_ps", width * 1e12)

        strobe = self.part("strobe", self.strobe, line["strobe_edge"])
        report("dqs_even_interpolated", strobe["interpolated_even"])
        report("dqs_odd_interpolated", strobe["interpolated_odd"])

        sampler = self.part("sampler", self.sampler, strobe["clock_edge"], delay["output_edge"])
        report("sampler_decision_ps", sampler["decision"] * 1e12)
        report("sampler_decision_rise_ps", sampler["rise"] * 1e12)
        report("sampler_decision_fall_ps", sampler["fall"] * 1e12)
        even = line["strobe_rise"] + strobe["even"] + sampler["decision"]
        odd = line["strobe_fall"] + strobe["odd"] + sampler["decision"]
        for code in (0, CODES - 1):
            report(f"dqs_even{code}_ps", even[code] * 1e12)
            report(f"dqs_odd{code}_ps", odd[code] * 1e12)
        measured = np.array(sweep_codes(SWEEP_CODE_STEP, CODES))
        report("strobe_step_mean_max_ps", float(np.max(np.diff(even[measured]) / np.diff(measured))) * 1e12)

        divider = self.part("divider", self.divider, strobe["clock_edge"])
        report("clk4_delay_ps", divider["delay"] * 1e12)
        report("clk4_delay_spread_ps", divider["spread"] * 1e12)

        params = {
            "dt": DT, "vdd": self.vdd, "vref": VREF, "pad_low": line["pad_low"],
            "line_rise": line["line_rise"], "line_fall": line["line_fall"],
            "couple_rise": line["couple_rise"], "couple_fall": line["couple_fall"],
            "tx_latency": tx["tx_latency"], "dqs_tx_offset": tx["dqs_tx_offset"],
            "dqs_tx_duty": tx["dqs_tx_duty"],
            "rx_threshold": thresholds, "rx_slew": delay["slew"],
            "rx_delay_rise": delay["rise"], "rx_delay_fall": delay["fall"],
            "rx_delay_rise_down": delay["rise_down"], "rx_delay_fall_down": delay["fall_down"],
            "rx_sso": sso, "offset_sigma": OFFSET_SIGMA,
            "rx_pulse_dead": [pulses[1]["dead"], pulses[-1]["dead"]],
            "rx_pulse_area": [pulses[1]["area"], pulses[-1]["area"]],
            "dqs_even": even, "dqs_odd": odd, "sampler_decision": sampler["decision"],
            "clk4_delay": divider["delay"], "vddr_settle": receiver["settle"],
            "rj_rms": RJ_RMS, "noise_rms": NOISE_RMS,
        }
        strobe_level = "high" if tx["dqs_high_first"] else "low"
        comments = [
            f"Byte model parameters at corner {self.corner.name}, from transistor runs of "
            "bench/characterise.py through the corner's header and netlist",
            f"offset_sigma from the {OFFSET_SIGMA_RUN}",
            "rj_rms and noise_rms are assumptions, not measurements",
            f"DQS is {strobe_level} during the first bit of a frame",
        ]
        try:
            text = format_params(params, comments)
        except MeasureError as error:
            raise CharacterisationError(f"parameter file: {error}") from None
        (Path(self.corner.folder) / "model_params.txt").write_text(text)

        for name, cpu in self.cpu.items():
            report(f"char_cpu_{name}_s", cpu)
        report("char_parts_cpu_s", sum(self.cpu.values()))
        return Characterised(params, tx["driver"])


def main():
    try:
        Characterisation(spice_run.Corner()).run()
    except spice_run.SimulationError as error:
        print(f"characterise: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()

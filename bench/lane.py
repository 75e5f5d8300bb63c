#!/usr/bin/env python3
"""Lane bench: one DQ bit and its strobe on transistors, PRBS7 through the coupled channel."""

import argparse
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))

import lane_deck as deck  # noqa: E402
import spice_run  # noqa: E402
from measure import (MeasureError, align, crossings, energy_per_bit, eye_height,  # noqa: E402
                     eye_width, interleave_words, mean_phase, phase_offset, prbs7,
                     read_wrdata, sample_at_edges, transition_times, first_bit_time)
from strobe_code import centre_code  # noqa: E402

UI = deck.UI
VREF = 0.6
COMPARED = 127

# Deck span. The compared bits are the last 127 that reach the deserialisers, so the run
# ends once the last of them is read from its word. WORD_TAIL covers a bit's way from the pad
# into a word (1.1 to 1.6 ns at tt), the wait for clk4 (up to 4 ns) and the read, so at least
# SETTLE_UI bits run through the pad ahead of the compared ones. The eye, the sampling
# instants and VDDR came out the same within 0.002 UI and 1 mV at tt whether the window
# started 0 or 40 UI after the first bit.
SETTLE_UI = 4
WORD_TAIL = 7.5e-9
WORD_READ = 1.5e-9
RX_WINDOW = 1e-9

DELAY_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
DELAY_RUN = 9e-9
LANE_PROBE = 22e-9
LANE_WINDOW = 14e-9

# Decision instant after the sampler's clock crossing, from a sweep of a data edge across
# the clock edge of one rx_sampler (35 ps at tt, 42 ps at ss_hot)
DECISION_DELAY = 38e-12


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def own_cpu():
    """CPU seconds of this process and of every simulation it has waited for."""
    total = 0.0
    for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN):
        usage = resource.getrusage(who)
        total += usage.ru_utime + usage.ru_stime
    return total


# Driver edge, output impedance and launch time

def driver_deck(corner, bits, stop):
    lines = deck.transmit_side(corner, "* lane: transmitter characterisation", bits)
    lines += [
        "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb vdd_txd tx_pad vdd_txd 0 dq_tx",
        "xpad tx_pad vdd_pad 0 interposer_pad",
        ".control",
        f"tran 5p {stop:.4e} 0 20p",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata driver.txt v(tx_pad)",
        ".endc",
        ".end",
    ]
    return lines


def impedance_deck(corner):
    """Output resistance at mid-rail, pulling up and pulling down."""
    vdd = corner.vdd
    return ["* lane: driver output resistance", *deck.corner_include(corner),
            f"vdd vdd 0 {vdd}",
            "xup vdd vdd up_pad vdd 0 tx_driver", f"vup up_pad 0 {vdd / 2}",
            "xdown 0 vdd down_pad vdd 0 tx_driver", f"vdown down_pad 0 {vdd / 2}",
            ".control", "op",
            f"let rup = {vdd / 2} / i(vup)",
            f"let rdown = {vdd / 2} / i(vdown)",
            "echo \"r_up = $&rup\"",
            "echo \"r_down = $&rdown\"",
            ".endc", ".end"]


def characterise_driver(corner):
    path = corner.folder / "impedance.sp"
    path.write_text("\n".join(impedance_deck(corner)) + "\n")
    spice_run.run(path, corner.folder)
    values = spice_run.measures((corner.folder / "impedance.log").read_text(), ["r_up", "r_down"])
    r_up, r_down = abs(values["r_up"]), abs(values["r_down"])

    # The first bit leaves about 6 ns after the first frame is taken (8 ns at ss_hot), and
    # the launch time needs 24 bits after the serialiser has settled.
    bits = list(prbs7(8 * 6, seed=0x55))
    start = deck.CLOCK_START + 2 * deck.FRAME
    stop = start + 28 * UI
    path = corner.folder / "driver.sp"
    path.write_text("\n".join(driver_deck(corner, bits, stop)) + "\n")
    spice_run.run(path, corner.folder, outputs=["driver.txt"])
    check_node_names(corner.folder / "driver.log")

    waves = read_wrdata(corner.folder / "driver.txt")
    t, pad = waves.time, waves.vector("v(tx_pad)")
    late = t > start
    rising, falling = transition_times(t[late], pad[late], 0.2 * corner.vdd, 0.8 * corner.vdd, UI)
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("the driver output never switched both ways")
    edges = np.concatenate((rising, falling))

    # launch time of the first bit sent
    launch0, errors = first_bit_time(t, pad, corner.vdd / 2, np.array(bits, dtype=np.uint8), start, UI,
                                     min_overlap=24)
    if errors:
        raise MeasureError(f"serialiser output does not carry the sent bits ({errors} errors)")
    return {"r_out": (r_up + r_down) / 2, "r_up": r_up, "r_down": r_down,
            "edge_20_80": float(np.mean(edges)), "launch0": launch0}


# VDDR loop start

def regulator_start(corner):
    """Operating point of the VDDR loop with the byte's nine first stages.

    Without these values as node sets, ngspice finds no operating point for the whole lane.
    """
    vdd = corner.vdd
    offset = " ".join(deck.offset_levels(deck.MID_CODE))
    lines = ["* lane: VDDR loop start", *deck.corner_include(corner),
             ".options rshunt=1e12",
             f"vdd vdd_reg 0 {vdd}", f"vref vref 0 {VREF}", "ibias vdd_reg ibias 10u",
             f"vhigh code_high 0 {vdd}", "vlow code_low 0 0", "vcal_off cal_off 0 0",
             "xreg vref ibias vddr nbias pbias vdd_reg vdd_reg 0 rx_vddr"]
    for index in range(9):
        lines.append(f"xfirst{index} 0 vref cal_off {offset} nbias pbias vddr rxp{index} rxn{index} "
                     f"vdd_reg 0 rx_afe")
    lines += [".control", "op", "print all", ".endc", ".end"]
    path = corner.folder / "regulator.sp"
    path.write_text("\n".join(lines) + "\n")
    spice_run.run(path, corner.folder)
    start = {}
    for line in (corner.folder / "regulator.log").read_text().splitlines():
        parts = line.split()
        if len(parts) == 3 and parts[1] == "=" and "#" not in parts[0]:
            name = parts[0].lower()
            if name in ("vddr", "nbias", "pbias", "ibias") or name.startswith("xreg."):
                start[name] = float(parts[2])
    if "vddr" not in start:
        raise spice_run.SimulationError("the VDDR loop start printed no vddr")
    return start


# The lane

def lane_bits(stop):
    """PRBS7 serial bits in whole frames from the first frame to past the end of the run."""
    frames = int(np.ceil((stop - deck.CLOCK_START) / deck.FRAME)) + 1
    return np.resize(prbs7(127), frames * 8)


def write_lane(corner, name, driver, start, bits, stop, strobe_code, offset_codes):
    """The include files of bench/lane.sp and a run deck NAME.sp that takes it whole."""
    folder = corner.folder
    files = {
        "lane_corner.inc": deck.corner_include(corner),
        "lane_stimulus.inc": deck.stimulus_include(list(bits), driver, stop, corner.vdd),
        "lane_codes.inc": deck.codes_include(strobe_code, offset_codes),
        "lane_start.inc": deck.start_include(start),
    }
    for file, lines in files.items():
        (folder / file).write_text("\n".join(lines) + "\n")
    title = f"* lane at {corner.name}, strobe code {strobe_code}, offset codes {' '.join(map(str, offset_codes))}"
    path = folder / f"{name}.sp"
    path.write_text("\n".join(deck.run_deck(title)) + "\n")
    return path


def lane_stop(driver):
    return driver["launch0"] + (SETTLE_UI + COMPARED) * UI + WORD_TAIL


def check_node_names(log):
    """Fails a run whose netlist came out with a parameter reference as a node name."""
    for line in Path(log).read_text(errors="replace").splitlines():
        words = line.split()
        if len(words) == 2 and "{" in words[0]:
            raise spice_run.SimulationError(f"{log.name}: node {words[0]} in the operating point, "
                                            "a parameter name was read as a node")


def sampling_times(t, clock, vdd, t_start, t_stop):
    edges = crossings(t, clock, vdd / 2, "rising", hysteresis=0.1 * vdd)
    return edges[(edges >= t_start) & (edges <= t_stop)]


def worst_deviation(t, v, reference, t_start, t_stop):
    """Largest |v - reference| over [t_start, t_stop], with the sign of that deviation."""
    t = np.asarray(t, dtype=float)
    v = np.asarray(v, dtype=float)
    inside = (t >= t_start) & (t <= t_stop)
    if not np.any(inside):
        raise MeasureError(f"no point between {t_start:.4g} and {t_stop:.4g} s")
    deviation = v[inside] - reference
    return float(deviation[np.argmax(np.abs(deviation))])


def received_bits(waves, vdd):
    """Serial bits at the victim's deserialisers, one word pair read after each clk4 edge."""
    t = waves.time
    words = sample_at_edges(t, waves.vector("v(clk4)"), [waves.vector(f"v(qv_{side}{bit})")
                                                          for side in "eo" for bit in (3, 2, 1, 0)],
                            vdd, delay=WORD_READ, t_start=deck.CLOCK_START)
    return interleave_words(words[:, :4], words[:, 4:], first="even", oldest="q0")


def lane_figures(waves, driver, sent, vdd):
    """Bit errors, eyes, sampling instants, energy and supplies of one lane run."""
    t = waves.time
    figures = {}

    # the last 127 bits received against those sent
    received = received_bits(waves, vdd)
    if received.size < COMPARED:
        raise MeasureError(f"{received.size} bits received, {COMPARED} are compared")
    result = align(received[-COMPARED:], sent, min_overlap=COMPARED)
    figures["prbs_errors"] = result.errors
    figures["bits_compared"] = result.compared
    figures["prbs_lag"] = result.lag

    # window of the compared bits at the pads
    t0 = driver["launch0"] - result.lag * UI
    t1 = t0 + COMPARED * UI
    if t0 < driver["launch0"] or t1 + RX_WINDOW > t[-1]:
        raise MeasureError(f"compared bits at {t0:.4g} to {t1:.4g} s lie outside the run")

    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    eye = eye_width(t, data, UI, 0.0, t0, t1 + RX_WINDOW)
    figures["eye_width_ui"] = eye.width / UI
    for name in ("clke", "clko"):
        instants = sampling_times(t, waves.vector(f"v({name})"), vdd, t0, t1 + RX_WINDOW)
        figures[f"sampling_offset_{name}_ui"] = phase_offset(mean_phase(instants + DECISION_DELAY, UI),
                                                             eye.centre, UI)

    pad = waves.vector("v(dq_far)")
    pad_eye = eye_width(t, pad, UI, vdd / 2, t0, t1)
    height = eye_height(t, pad, UI, pad_eye.centre, vdd / 2, 0.05 * UI, t0, t1)
    figures["pad_eye_height_mv"] = height.height * 1e3
    figures["pad_eye_width_ui"] = pad_eye.width / UI

    supplies = {source: (vdd, waves.vector(f"i({source})"))
                for source in ("vtxd", "vtxs", "vrxd", "vrxs", "vreg")}
    energy = energy_per_bit(t, supplies, t0, t1, COMPARED, current_sign=-1)
    figures["energy_pj_per_bit"] = energy.total
    for source, value in energy.supplies.items():
        figures[f"energy_{source}_pj"] = value

    window = (t > t0) & (t < t1)
    vddr = waves.vector("v(vddr)")
    mean = float(np.mean(vddr[window]))
    figures["vddr_v"] = mean
    figures["vddr_droop_mv"] = (mean - float(np.min(vddr[window]))) * 1e3
    figures["vddr_deviation_mv"] = worst_deviation(t, vddr, mean, t0, t1) * 1e3
    figures["vref_deviation_mv"] = worst_deviation(t, waves.vector("v(vref)"), VREF, t0, t1) * 1e3
    figures["pass_gate_v"] = float(np.mean(waves.vector("v(xreg.pg)")[window]))
    return figures


def run_lane(corner, strobe_code, offset_codes, driver=None, start=None):
    """The whole lane at a strobe delay code and the eight DQ receivers' offset codes.

    offset_codes is one code for every DQ receiver or eight: victim, neighbours a and c, and
    the five others, which share one code.
    The driver and the VDDR loop start are characterised here unless given. Returns the
    lane's figures in print order.
    """
    if np.isscalar(offset_codes):
        offset_codes = [int(offset_codes)] * deck.DQ_RECEIVERS
    offset_codes = [int(code) for code in offset_codes]
    if driver is None:
        driver = characterise_driver(corner)
    if start is None:
        start = regulator_start(corner)

    stop = lane_stop(driver)
    sent = lane_bits(stop)
    path = write_lane(corner, "lane", driver, start, sent, stop, strobe_code, offset_codes)
    started = time.process_time()
    cpu = spice_run.run(path, corner.folder, outputs=["lane.txt"])
    check_node_names(corner.folder / "lane.log")
    figures = lane_figures(read_wrdata(corner.folder / "lane.txt"), driver, sent, corner.vdd)
    figures["lane_cpu_s"] = cpu + time.process_time() - started
    return figures


# Strobe code from the lane itself, until the model places the strobe

def delay_deck(corner, codes):
    """Strobe delay line and clock split alone, one static code a run."""
    vdd = corner.vdd
    period = 2 * UI
    lines = ["* lane: strobe delay against code", *deck.corner_include(corner),
             f"vdd vdd 0 {vdd}",
             f"vin in_src 0 pulse(0 {vdd} 0.2n 40p 40p {UI - 40e-12:.4e} {period:.4e})",
             "rin in_src in 150",
             "xdly in " + " ".join(f"sel{bit}" for bit in range(126, -1, -1)) + " out vdd 0 dly_line",
             "cwire out 0 10f",
             "xck out clke clko vdd 0 rx_ckdist",
             "* byte clock load of samplers, latches and deserialiser clocks",
             "cload_e clke 0 390f",
             "cload_o clko 0 310f"]
    lines += [f"vsel{bit} sel{bit} 0 0" for bit in range(127)]
    lines += [".control"]
    code = 0
    for target in codes:
        lines += [f"alter vsel{bit} dc={vdd}" for bit in range(code, target)]
        code = target
        lines += [f"tran 5p {DELAY_RUN:.4e} 0 10p",
                  f"meas tran even_{target} when v(clke)={vdd / 2} rise=last",
                  f"meas tran odd_{target} when v(clko)={vdd / 2} rise=last",
                  f"meas tran input_{target} when v(in)={vdd / 2} rise=last"]
    lines += [".endc", ".end"]
    return lines


def characterise_delay(corner):
    """Delay from the line input to each clock's last rising edge, modulo the strobe period."""
    path = corner.folder / "delay.sp"
    path.write_text("\n".join(delay_deck(corner, DELAY_CODES)) + "\n")
    spice_run.run(path, corner.folder)
    names = [f"{kind}_{code}" for code in DELAY_CODES for kind in ("even", "odd", "input")]
    values = spice_run.measures((corner.folder / "delay.log").read_text(), names)
    even = np.array([values[f"even_{code}"] - values[f"input_{code}"] for code in DELAY_CODES])
    odd = np.array([values[f"odd_{code}"] - values[f"input_{code}"] for code in DELAY_CODES])
    return np.mod(even, 2 * UI), np.mod(odd, 2 * UI)


def probe_lane(corner, driver, start):
    """Short lane run at code 0: data eye and sampler clock phases in the lane itself."""
    stop = deck.CLOCK_START + LANE_PROBE
    path = write_lane(corner, "probe", driver, start, lane_bits(stop), stop, 0,
                      [deck.MID_CODE] * deck.DQ_RECEIVERS)
    spice_run.run(path, corner.folder, outputs=["lane.txt"])
    check_node_names(corner.folder / "probe.log")
    (corner.folder / "lane.txt").rename(corner.folder / "probe.txt")
    waves = read_wrdata(corner.folder / "probe.txt")
    t = waves.time
    window = (stop - LANE_WINDOW, stop)
    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    eye = eye_width(t, data, UI, 0.0, *window)
    phases = []
    for name in ("v(clke)", "v(clko)"):
        instants = sampling_times(t, waves.vector(name), corner.vdd, *window)
        if instants.size == 0:
            raise MeasureError(f"no {name} edge in the lane probe")
        phases.append(mean_phase(instants, 2 * UI))
    return eye, phases


def choose_strobe_code(corner, driver, start):
    """Delay code that centres both samplers, from a probe run at code 0 and the line's delays."""
    figures = {}
    before = own_cpu()
    delay_even, delay_odd = characterise_delay(corner)
    figures["delay_cpu_s"] = own_cpu() - before

    before = own_cpu()
    eye, (even0, odd0) = probe_lane(corner, driver, start)
    figures["probe_cpu_s"] = own_cpu() - before
    figures["probe_eye_width_ui"] = eye.width / UI

    even = np.mod(even0 + delay_even - delay_even[0], 2 * UI)
    odd = np.mod(odd0 + delay_odd - delay_odd[0], 2 * UI)
    choice = centre_code(DELAY_CODES, even, odd, eye.centre, UI, aperture=DECISION_DELAY)
    figures["strobe_code"] = choice.code
    figures["predicted_offset_ui"] = choice.offset
    return choice.code, figures


def offset_codes_argument(text):
    codes = [int(code) for code in text.split(",")]
    if len(codes) not in (1, deck.DQ_RECEIVERS) or not all(0 <= code <= 63 for code in codes):
        raise argparse.ArgumentTypeError(f"one or {deck.DQ_RECEIVERS} codes of 0 to 63, with commas")
    return codes if len(codes) > 1 else codes[0]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--strobe-code", type=int, choices=range(128), metavar="0..127",
                        help="delay code of the strobe; without it the bench finds one itself")
    parser.add_argument("--offset-codes", type=offset_codes_argument, default=deck.MID_CODE,
                        help="offset code of every DQ receiver, or of victim, neighbours and five "
                             "others in that order (default mid code 32)")
    args = parser.parse_args(argv)
    corner = spice_run.Corner()

    before = own_cpu()
    driver = characterise_driver(corner)
    emit("driver_r_out_ohm", driver["r_out"])
    emit("driver_edge_20_80_ps", driver["edge_20_80"] * 1e12)
    emit("driver_cpu_s", own_cpu() - before)

    before = own_cpu()
    start = regulator_start(corner)
    emit("vddr_start_v", start["vddr"])
    emit("vddr_start_cpu_s", own_cpu() - before)

    code = args.strobe_code
    if code is None:
        code, figures = choose_strobe_code(corner, driver, start)
        for name, value in figures.items():
            emit(name, value)
    else:
        emit("strobe_code", code)

    for name, value in run_lane(corner, code, args.offset_codes, driver, start).items():
        emit(name, value)
    emit("bench_cpu_s", own_cpu())


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, MeasureError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

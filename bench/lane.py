#!/usr/bin/env python3
"""Lane bench: one DQ bit and its strobe on transistors, PRBS7 through the coupled channel."""

import os
import subprocess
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
PREAMBLE_FRAMES = 4
COMPARED = 127
DELAY_CODES = (0, 16, 32, 48, 64, 80, 96, 112, 127)
DELAY_RUN = 9e-9
LANE_PROBE = 22e-9
LANE_WINDOW = 14e-9

# Decision instant after the sampler's clock crossing, from a sweep of a data edge across
# the clock edge of one rx_sampler (35 ps at tt, 42 ps at ss_hot)
DECISION_DELAY = 38e-12


def emit(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Driver edge, output impedance and launch time

def driver_deck(corner, bits):
    vdd = corner.vdd
    lines = deck.transmit_side(corner, "* lane: transmitter characterisation", bits)
    lines += [
        "xtx d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb vdd_txd tx_pad vdd_txd 0 dq_tx",
        "xpad tx_pad vdd_pad 0 interposer_pad",
        "* output impedance at mid-rail, pulling up and pulling down",
        "xup vdd_txd vdd_txd up_pad vdd_txd 0 tx_driver",
        "vup up_pad 0 {vdd/2}",
        "xdown 0 vdd_txd down_pad vdd_txd 0 tx_driver",
        "vdown down_pad 0 {vdd/2}",
        ".control",
        "op",
        f"let rup = {vdd / 2} / i(vup)",
        f"let rdown = {vdd / 2} / i(vdown)",
        "echo \"r_up = $&rup\"",
        "echo \"r_down = $&rdown\"",
        f"tran 5p {deck.CLOCK_START + (len(bits) // 8 + 2) * deck.FRAME:.4e} 0 20p",
        "set wr_vecnames",
        "set wr_singlescale",
        "wrdata driver.txt v(tx_pad)",
        ".endc",
        ".end",
    ]
    return lines


def characterise_driver(corner):
    bits = list(prbs7(8 * 6, seed=0x55))
    path = corner.folder / "driver.sp"
    path.write_text("\n".join(driver_deck(corner, bits)) + "\n")
    spice_run.run(path, corner.folder, outputs=["driver.txt"])
    log = (corner.folder / "driver.log").read_text()
    values = spice_run.measures(log, ["r_up", "r_down"])
    r_up, r_down = abs(values["r_up"]), abs(values["r_down"])

    waves = read_wrdata(corner.folder / "driver.txt")
    t, pad = waves.time, waves.vector("v(tx_pad)")
    start = deck.CLOCK_START + 2 * deck.FRAME
    late = t > start
    rising, falling = transition_times(t[late], pad[late], 0.2 * corner.vdd, 0.8 * corner.vdd, UI)
    if rising.size == 0 or falling.size == 0:
        raise MeasureError("the driver output never switched both ways")
    edges = np.concatenate((rising, falling))
    edge_20_80 = float(np.mean(edges))

    # launch time of the first bit sent
    launch0, errors = first_bit_time(t, pad, corner.vdd / 2, np.array(bits, dtype=np.uint8), start, UI,
                                     min_overlap=24)
    if errors:
        raise MeasureError(f"serialiser output does not carry the sent bits ({errors} errors)")
    return {"r_out": (r_up + r_down) / 2, "r_up": r_up, "r_down": r_down,
            "edge_20_80": edge_20_80, "launch0": launch0}


# VDDR loop start

def regulator_start(corner):
    """Operating point of the VDDR loop with the byte's nine first stages.

    Without these values as node sets, ngspice finds no operating point for the whole lane.
    """
    vdd = corner.vdd
    offset = " ".join(deck.offset_nodes(deck.MID_CODE))
    lines = ["* lane: VDDR loop start", *deck.includes(corner),
             f"vdd vdd_reg 0 {vdd}", "vref vref 0 0.6", "ibias vdd_reg ibias 10u",
             f"vos_on os_on 0 {vdd}", "vos_off os_off 0 0", "vcal_off cal_off 0 0",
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

def lane_deck(corner, driver, start, bits, t_stop, code, saves=()):
    """Whole lane: data and strobe transmitters, two channels, nine receivers, the VDDR loop."""
    vdd = corner.vdd
    lines = deck.transmit_side(corner, "* lane: DQ bit and DQS on transistors", bits)

    # bench levels and the shared reference
    lines += ["vref_src vref_src 0 0.6", "rvref vref_src vref 50",
              "ibias vdd_reg ibias 10u",
              "vos_on os_on 0 {vdd}", "vos_off os_off 0 0",
              "vcal_off cal_off 0 0",
              "vrst rst 0 pwl(0 {vdd} 1n {vdd} 1.05n 0)"]

    # transmitters
    lines += ["xtxd d0 d1 d2 d3 d4 d5 d6 d7 ck250 ck250b ck500 ck500b ck1g ck1gb vdd_txd dq_near "
              "vdd_txd 0 dq_tx",
              "xtxs ck1g ck1gb vdd_txs dqs_near vdd_txs 0 dqs_tx"]

    # neighbours in opposite phase, strobe neighbours held low
    ohms, edge = driver["r_out"], driver["edge_20_80"] / 0.6
    complement = [1 - bit for bit in bits]
    lines += deck.aggressor("agg_a", "nba_near", complement, driver["launch0"], edge, ohms, vdd)
    lines += deck.aggressor("agg_c", "nbc_near", complement, driver["launch0"], edge, ohms, vdd)
    lines += [f"rsa_low sa_near 0 {ohms:.3f}", f"rsc_low sc_near 0 {ohms:.3f}"]

    # channels
    lines += ["xchd nba_near dq_near nbc_near nba_far dq_far nbc_far vdd_pad 0 interposer3",
              "xchs sa_near dqs_near sc_near sa_far dqs_far sc_far vdd_pad 0 interposer3"]

    # five more first stages with the victim's pattern, for simultaneous switching
    for index in range(deck.EXTRA_BITS):
        name = f"x{index}"
        lines += deck.aggressor(f"sso{index}", f"{name}_pad", bits, driver["launch0"] + 40e-12,
                                edge, ohms, vdd)
        lines.append(f"x{name}_pad {name}_pad vdd_pad 0 interposer_pad")

    # VDDR loop, one per byte
    lines.append("xreg vref ibias vddr nbias pbias vdd_reg vdd_reg 0 rx_vddr")

    # receivers: victim, its neighbours, five more
    offset = " ".join(deck.offset_nodes(deck.MID_CODE))
    receivers = [("rxv", "dq_far", "vdd_rxd", "v"), ("rxa", "nba_far", "vdd_load", "a"),
                 ("rxc", "nbc_far", "vdd_load", "c")]
    receivers += [(f"rxx{index}", f"x{index}_pad", "vdd_load", f"x{index}")
                  for index in range(deck.EXTRA_BITS)]
    for instance, pad, supply, tag in receivers:
        if tag == "v":
            words = " ".join(f"q{tag}_{side}{bit}" for side in "eo" for bit in (3, 2, 1, 0))
            lines.append(f"x{instance} {pad} vref cal_off {offset} nbias pbias vddr clke clko clk4 "
                         f"{words} {supply} 0 dq_rx")
        else:
            lines.append(f"x{instance} {pad} vref cal_off {offset} nbias pbias vddr clke clko clk4 "
                         f"{supply} 0 byte_bit_load")

    # strobe receiver and delay line
    select = " ".join(deck.code_levels(code))
    lines += ["vsel_on sel_on 0 {vdd}", "vsel_off sel_off 0 0"]
    lines.append(f"xrxs dqs_far vref cal_off {offset} nbias pbias vddr {select} rst clke clko clk4 "
                 f"div2 vdd_rxs 0 dqs_rx")

    lines += [f".nodeset v({node})={value:.6g}" for node, value in start.items()]
    vectors = " ".join(saves)
    lines += [".control",
              f"tran 5p {t_stop:.4e} 0 20p",
              "set wr_vecnames",
              "set wr_singlescale",
              f"wrdata lane.txt {vectors}",
              ".endc", ".end"]
    return lines


def sampling_times(t, clock, vdd, t_start, t_stop):
    edges = crossings(t, clock, vdd / 2, "rising", hysteresis=0.1 * vdd)
    return edges[(edges >= t_start) & (edges <= t_stop)]


def delay_deck(corner, codes):
    """Strobe delay line and clock split alone, one static code a run."""
    vdd = corner.vdd
    period = 2 * UI
    lines = ["* lane: strobe delay against code", f".include {corner.header}", f".include {corner.netlist}",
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


def characterise_lane(corner, driver, start):
    """Short lane run at code 0: data eye and sampler clock phases in the lane itself."""
    frames = int(np.ceil(LANE_PROBE / deck.FRAME)) + 2
    bits = list(np.resize(prbs7(127), frames * 8))
    t_stop = deck.CLOCK_START + LANE_PROBE
    saves = ["v(xrxv.rxp)", "v(xrxv.rxn)", "v(clke)", "v(clko)"]
    path = corner.folder / "probe.sp"
    path.write_text("\n".join(lane_deck(corner, driver, start, bits, t_stop, code=0, saves=saves)) + "\n")
    spice_run.run(path, corner.folder, outputs=["lane.txt"])
    (corner.folder / "lane.txt").rename(corner.folder / "probe.txt")
    waves = read_wrdata(corner.folder / "probe.txt")
    t = waves.time
    window = (t_stop - LANE_WINDOW, t_stop)
    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    eye = eye_width(t, data, UI, 0.0, *window)
    phases = []
    for name in ("v(clke)", "v(clko)"):
        instants = sampling_times(t, waves.vector(name), corner.vdd, *window)
        if instants.size == 0:
            raise MeasureError(f"no {name} edge in the lane probe")
        phases.append(mean_phase(instants, 2 * UI))
    return eye, phases


def receiver_figures(corner, names):
    """VLT0 headroom and the input pole from the rx bench, run at this corner in a folder of its own."""
    folder = corner.folder / "rx"
    folder.mkdir(exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, str(Path(__file__).with_name("rx.py"))], env=environment,
                            capture_output=True, text=True)
    (folder / "rx.out").write_text(result.stdout + result.stderr)
    if result.returncode != 0:
        raise spice_run.SimulationError(f"rx bench failed, see {folder / 'rx.out'}")
    return spice_run.measures(result.stdout, names)


def main():
    corner = spice_run.Corner()
    driver = characterise_driver(corner)
    emit("driver_r_out_ohm", driver["r_out"])
    emit("driver_edge_20_80_ps", driver["edge_20_80"] * 1e12)

    for name, value in receiver_figures(corner, ["vlt0_headroom_mv", "ros_tau_ps"]).items():
        emit(name, value)

    start = regulator_start(corner)
    emit("vddr_start_v", start["vddr"])
    delay_even, delay_odd = characterise_delay(corner)
    eye, (even0, odd0) = characterise_lane(corner, driver, start)
    emit("probe_eye_width_ui", eye.width / UI)
    even = np.mod(even0 + delay_even - delay_even[0], 2 * UI)
    odd = np.mod(odd0 + delay_odd - delay_odd[0], 2 * UI)
    choice = centre_code(DELAY_CODES, even, odd, eye.centre, UI, aperture=DECISION_DELAY)
    emit("strobe_code", choice.code)
    emit("predicted_offset_ui", choice.offset)

    frames = PREAMBLE_FRAMES + int(np.ceil(COMPARED / 8)) + 3
    sent = np.resize(prbs7(127), frames * 8)
    t_stop = deck.CLOCK_START + frames * deck.FRAME + 6e-9
    saves = ["v(dq_far)", "v(xrxv.rxp)", "v(xrxv.rxn)", "v(clke)", "v(clko)", "v(clk4)", "v(vddr)",
             "v(xreg.pg)"]
    saves += [f"v(qv_{side}{bit})" for side in "eo" for bit in (3, 2, 1, 0)]
    saves += [f"i({source})" for source in ("vtxd", "vtxs", "vrxd", "vrxs", "vreg")]
    path = corner.folder / "lane.sp"
    path.write_text("\n".join(lane_deck(corner, driver, start, list(sent), t_stop, code=choice.code,
                                        saves=saves)) + "\n")
    started = time.process_time()
    cpu = spice_run.run(path, corner.folder, outputs=["lane.txt"])
    waves = read_wrdata(corner.folder / "lane.txt")
    t = waves.time
    vdd = corner.vdd

    # bits at the deserialisers, one word pair per clk4 edge
    words = sample_at_edges(t, waves.vector("v(clk4)"), [waves.vector(f"v(qv_{side}{bit})")
                                                          for side in "eo" for bit in (3, 2, 1, 0)],
                            vdd, delay=deck.FRAME / 2, t_start=deck.CLOCK_START)
    received = interleave_words(words[:, :4], words[:, 4:], first="even", oldest="q0")
    preamble = 8 * PREAMBLE_FRAMES
    result = align(received[preamble:preamble + COMPARED], sent, min_overlap=COMPARED)
    emit("prbs_errors", result.errors)
    emit("bits_compared", result.compared)
    emit("prbs_lag", result.lag)

    # window of the compared bits at the pads
    t0 = driver["launch0"] + (preamble + 4) * UI
    t1 = t0 + COMPARED * UI

    data = waves.vector("v(xrxv.rxp)") - waves.vector("v(xrxv.rxn)")
    eye = eye_width(t, data, UI, 0.0, t0, t1 + 2e-9)
    emit("eye_width_ui", eye.width / UI)
    for name in ("clke", "clko"):
        instants = sampling_times(t, waves.vector(f"v({name})"), vdd, t0, t1 + 2e-9)
        emit(f"sampling_offset_{name}_ui",
             phase_offset(mean_phase(instants + DECISION_DELAY, UI), eye.centre, UI))

    pad = waves.vector("v(dq_far)")
    pad_eye = eye_width(t, pad, UI, vdd / 2, t0, t1)
    height = eye_height(t, pad, UI, pad_eye.centre, vdd / 2, 0.05 * UI, t0, t1)
    emit("pad_eye_height_mv", height.height * 1e3)
    emit("pad_eye_width_ui", pad_eye.width / UI)

    supplies = {source: (vdd, waves.vector(f"i({source})"))
                for source in ("vtxd", "vtxs", "vrxd", "vrxs", "vreg")}
    energy = energy_per_bit(t, supplies, t0, t1, COMPARED, current_sign=-1)
    emit("energy_pj_per_bit", energy.total)
    for source, value in energy.supplies.items():
        emit(f"energy_{source}_pj", value)

    window = (t > t0) & (t < t1)
    vddr = waves.vector("v(vddr)")[window]
    emit("vddr_v", float(np.mean(vddr)))
    emit("vddr_droop_mv", float(np.mean(vddr) - np.min(vddr)) * 1e3)
    emit("pass_gate_v", float(np.mean(waves.vector("v(xreg.pg)")[window])))
    emit("lane_cpu_s", cpu + time.process_time() - started)


if __name__ == "__main__":
    try:
        main()
    except (spice_run.SimulationError, MeasureError, ValueError) as error:
        print(f"lane bench failed: {error}", file=sys.stderr)
        sys.exit(1)

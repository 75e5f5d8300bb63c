"""Deck text for the lane bench: the include files around bench/lane.sp and the short decks."""

import re
from pathlib import Path
from typing import NamedTuple

ROOT = Path(__file__).resolve().parents[1]
LANE_DECK = ROOT / "bench" / "lane.sp"
UI = 500e-12
FRAME = 8 * UI
PARENTS = ("tx_serialiser", "dq_tx", "dqs_tx", "dq_rx", "dq_rx_retime", "dq_rx_sample", "dq_rx_load",
           "dq_rx_clock_load", "dqs_rx", "dqs_clocks")

# Bench clock phasing against the 250 MHz rising edge at CLOCK_START. bench/lane.sp carries
# the same clocks as literal sources.
CLOCK_START = 2e-9
PHASE_500M = 1.13e-9
PHASE_1G = 0.75e-9
CLOCK_EDGE = 40e-12
CLOCK_OHMS = 100.0
DATA_OHMS = 200.0
DATA_EDGE = 50e-12

# Serial bit order in a frame: input d[ORDER[k]] leaves in UI k
ORDER = (0, 1, 2, 3, 4, 5, 6, 7)

MID_CODE = 32
SSO_DELAY = 40e-12


class Numerics(NamedTuple):
    """Time-step setting of the lane's transient: truncation error tolerance, maximum step (s)
    and integration method."""
    trtol: float
    max_step: float
    method: str = "trap"


# The lane's own setting, which bench/lane.sp and bench/drift.sp take from lane_numerics.inc. The
# maximum step sets the strobe path's error: at 20 ps both samplers sat 7.4 to 8.0 ps late of the
# converged run (trtol 1, 5 ps), at 10 ps 2.3 to 2.8 ps, at tt and ss_hot.
LANE_NUMERICS = Numerics(trtol=10, max_step=10e-12)


class OffsetCodes(NamedTuple):
    """Offset codes of the lane's DQ receivers. The two neighbours and the five bits with the
    victim's pattern are each one instance in bench/lane.sp, so each group takes one code. The
    strobe receiver stays at mid code."""
    victim: int
    neighbours: int
    others: int


def _seconds(value):
    """A time as bench/lane.sp writes it: ns or ps, without trailing zeros."""
    if abs(value) >= 1e-9 or value == 0:
        return f"{value * 1e9:.6g}n"
    return f"{value * 1e12:.6g}p"


def clock(name, node, period, delay, vdd="{vsupply}", inverted=False):
    low, high = (vdd, "0") if inverted else ("0", vdd)
    width = period / 2 - CLOCK_EDGE
    edge = _seconds(CLOCK_EDGE)
    return [f"v{name} {name}_src 0 pulse({low} {high} {_seconds(delay)} {edge} {edge} "
            f"{_seconds(width)} {_seconds(period)})",
            f"r{name} {name}_src {node} {CLOCK_OHMS:g}"]


def bench_clocks(vdd="{vsupply}"):
    lines = []
    for name, period, phase in (("ck250", 4e-9, 0.0), ("ck500", 2e-9, PHASE_500M),
                                ("ck1g", 1e-9, PHASE_1G)):
        delay = CLOCK_START + phase - CLOCK_EDGE / 2
        while delay - period >= 0:
            delay -= period
        lines += clock(name, name, period, delay, vdd)
        lines += clock(name + "b", name + "b", period, delay, vdd, inverted=True)
    return lines


def pwl(times_values):
    points = " ".join(f"{time:.5e} {value:.4f}" for time, value in times_values)
    return f"pwl({points})"


def nrz(bits, start, period, edge, vdd, initial=None):
    """Points of an NRZ waveform whose bit n starts changing at start + n*period."""
    level = vdd * (bits[0] if initial is None else initial)
    points = [(0.0, level)]
    for index, bit in enumerate(bits):
        target = vdd * bit
        if target != level:
            time = start + index * period
            points += [(time, level), (time + edge, target)]
            level = target
    return points


def data_sources(serial_bits, vdd, frames_start):
    """The eight 250 Mb/s sources that make the serial stream, before their 200 ohm.

    Each input changes half a 250 MHz period after the edge that samples it.
    """
    lines = []
    frames = len(serial_bits) // 8
    for index in range(8):
        slot = ORDER.index(index)
        bits = [serial_bits[8 * frame + slot] for frame in range(frames)]
        points = nrz(bits, frames_start - FRAME / 2, FRAME, DATA_EDGE, vdd)
        lines.append(f"vd{index} d{index}_src 0 {pwl(points)}")
    return lines


def data_inputs(serial_bits, vdd, frames_start):
    """The eight 250 Mb/s sources with their source impedance, for the short decks."""
    return data_sources(serial_bits, vdd, frames_start) + [f"rd{index} d{index}_src d{index} {DATA_OHMS:g}"
                                                          for index in range(8)]


def aggressor_source(name, bits, launch, edge, vdd):
    """Bench source with the driver's edge, before the driver's output impedance."""
    points = nrz(bits, launch - edge / 2, UI, edge, vdd)
    return f"v{name} {name}_src 0 {pwl(points)}"


def code_levels(code):
    """Thermometer select bits sel126..sel0 for a delay code 0..127, as rail node names."""
    if not 0 <= code <= 127:
        raise ValueError(f"delay code {code} out of range")
    return ["code_high" if bit < code else "code_low" for bit in range(126, -1, -1)]


def offset_levels(code):
    """os5..os0 of a 6-bit offset code as rail node names."""
    if not 0 <= code <= 63:
        raise ValueError(f"offset code {code} out of range")
    return ["code_high" if (code >> bit) & 1 else "code_low" for bit in range(5, -1, -1)]


# Include files of bench/lane.sp

def corner_include(corner):
    """The corner's header and cells, with the supply as vsupply.

    The header's own vdd parameter is left out. With it, ngspice 45 took the vdd node on the
    delay line's instance inside dqs_rx for that parameter in some lanes and left the line
    unpowered.
    """
    lines = [f"* lane at {corner.name}"]
    for line in corner.header.read_text().splitlines():
        if re.match(r"\s*\.param\s+vdd\s*=", line, re.IGNORECASE):
            continue
        lines.append(line)
    return lines + [f".param vsupply={corner.vdd:g}", f".include {corner.netlist}"]


def stimulus_include(bits, driver, stop, vdd):
    """Serialiser inputs, the neighbours and the five other pads, and the run's length.

    driver holds the driver's output resistance r_out (ohm), 20-80 % edge edge_20_80 (s) and
    launch0, the instant the first serial bit starts at the pad (s). The resistances are written
    as numbers because a second .param in the lane made ngspice 45 rename the vdd node inside
    dqs_rx's delay line to {vdd}, which left the strobe path unpowered.
    """
    edge = driver["edge_20_80"] / 0.6
    ohms = driver["r_out"]
    complement = [1 - bit for bit in bits]
    return ["* serialiser inputs", *data_sources(bits, vdd, CLOCK_START), "",
            "* neighbours in opposite phase, strobe neighbours held low",
            aggressor_source("agg_a", complement, driver["launch0"], edge, vdd),
            aggressor_source("agg_c", complement, driver["launch0"], edge, vdd),
            f"ragg_a agg_a_src nba_near {ohms:.4f}",
            f"ragg_c agg_c_src nbc_near {ohms:.4f}",
            f"rsa_low sa_near 0 {ohms:.4f}",
            f"rsc_low sc_near 0 {ohms:.4f}", "",
            "* five more bits with the victim's pattern, five pads in parallel",
            aggressor_source("sso", bits, driver["launch0"] + SSO_DELAY, edge, vdd),
            f"rsso sso_src x_pad {ohms / 5:.4f}", "",
            f".csparam lane_stop={stop:.6e}"]


def codes_include(strobe_code, offset_codes):
    """Delay select and offset code bits, each tied to a rail of the logic's level."""
    lines = [f"* strobe delay code {strobe_code}"]
    lines += [f"rsel{bit} sel{bit} {level} 1"
              for bit, level in zip(range(126, -1, -1), code_levels(strobe_code))]
    receivers = (("v", offset_codes.victim), ("n", offset_codes.neighbours), ("x", offset_codes.others),
                 ("s", MID_CODE))
    for tag, code in receivers:
        lines.append(f"* receiver {tag} offset code {code}")
        lines += [f"ros{tag}{bit} os{tag}{bit} {level} 1"
                  for bit, level in zip(range(5, -1, -1), offset_levels(code))]
    return lines


def start_include(start):
    """The VDDR loop's operating point as node sets."""
    return ["* VDDR loop start"] + [f".nodeset v({node})={value:.6g}" for node, value in start.items()]


def numerics_include(numerics):
    """Tolerance, method and maximum step of the lane's transient."""
    if numerics.trtol <= 0 or numerics.max_step <= 0:
        raise ValueError(f"time-step setting {numerics} is not positive")
    if numerics.method not in ("trap", "gear"):
        raise ValueError(f"integration method {numerics.method} is neither trap nor gear")
    return [f"* trtol {numerics.trtol:g}, maximum step {_seconds(numerics.max_step)}, {numerics.method}",
            f".options trtol={numerics.trtol:g} method={numerics.method}",
            f".csparam lane_step={numerics.max_step:.4e}"]


def run_deck(title, fixed=LANE_DECK):
    """Top deck in the run folder: a committed deck (the lane's unless given), whole."""
    return [title, f".include {fixed}", ".end"]

"""Deck text for the lane bench: sources, channel and the slice's parents."""

from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
UI = 500e-12
FRAME = 8 * UI
PARENTS = ("tx_serialiser", "dq_tx", "dqs_tx", "dq_rx", "dqs_rx")

# Bench clock phasing against the 250 MHz rising edge at CLOCK_START
CLOCK_START = 2e-9
PHASE_500M = 1.13e-9
PHASE_1G = 0.75e-9
CLOCK_EDGE = 40e-12
CLOCK_OHMS = 100.0
DATA_OHMS = 200.0
DATA_EDGE = 50e-12

# Serial bit order in a frame: input d[ORDER[k]] leaves in UI k
ORDER = (0, 1, 2, 3, 4, 5, 6, 7)

# The byte's eight receivers: victim, two neighbours, five with the victim's pattern
EXTRA_BITS = 5
MID_CODE = (1, 0, 0, 0, 0, 0)


# Another bit of the byte as a load on VDDR and on the strobe's clocks. Its deserialisers are
# stood in for by their clock input buffers (sizes as in rx_deser4), which is all the clock
# nets see of them, to keep the lane's device count down.
BIT_LOAD = """
.subckt byte_bit_load pad vref cal os5 os4 os3 os2 os1 os0 nbias pbias vddr clke clko clk4 vdd vss
xafe pad vref cal os5 os4 os3 os2 os1 os0 nbias pbias vddr rxp rxn vdd vss rx_afe
xse rxp rxn clke se seb vdd vss rx_sampler
xso rxp rxn clko so sob vdd vss rx_sampler
xle se clko latched_even vdd vss rx_latch
xlo so clko latched_odd vdd vss rx_latch
cwrxp rxp vss 15f
cwrxn rxn vss 15f
cwse se vss 4f
cwso so vss 4f
xde clke clk4 vdd vss deser_clock_pins
xdo clke clk4 vdd vss deser_clock_pins
.ends byte_bit_load

.subckt deser_clock_pins clk clk4 vdd vss
xp1 shift_b clk vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn1 shift_b clk vss vss sg13_lv_nmos w=0.6u l=0.13u
xp2 shift shift_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn2 shift shift_b vss vss sg13_lv_nmos w=0.6u l=0.13u
xp3 load_b clk4 vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn3 load_b clk4 vss vss sg13_lv_nmos w=0.6u l=0.13u
xp4 load load_b vdd vdd sg13_lv_pmos w=1.2u l=0.13u
xn4 load load_b vss vss sg13_lv_nmos w=0.6u l=0.13u
.ends deser_clock_pins
"""


def includes(corner):
    lines = [f".include {corner.header}", f".include {corner.netlist}"]
    lines += [f".include {ROOT / 'spice' / (name + '.sp')}" for name in PARENTS]
    lines.append(f".include {ROOT / 'channel' / 'interposer.sp'}")
    lines.append(BIT_LOAD)
    return lines


def supplies(vdd):
    """One source for each part of the slice, so energy can be split."""
    names = {
        "vtxd": "vdd_txd",     # data serialiser and driver
        "vtxs": "vdd_txs",     # strobe mux and driver
        "vrxd": "vdd_rxd",     # data receiver chain of the victim bit
        "vrxs": "vdd_rxs",     # strobe receiver, delay line, clock split, divider
        "vreg": "vdd_reg",     # VDDR loop, with every first stage it feeds
        "vload": "vdd_load",   # the seven other bits' receive chains
        "vpad": "vdd_pad",     # ESD diodes
    }
    return [f"{source} {node} 0 {vdd}" for source, node in names.items()]


def clock(name, node, period, delay, vdd, inverted=False):
    low, high = (vdd, 0.0) if inverted else (0.0, vdd)
    width = period / 2 - CLOCK_EDGE
    return [f"v{name} {name}_src 0 pulse({low} {high} {delay:.4e} {CLOCK_EDGE:.3e} "
            f"{CLOCK_EDGE:.3e} {width:.4e} {period:.4e})",
            f"r{name} {name}_src {node} {CLOCK_OHMS}"]


def bench_clocks(vdd):
    lines = []
    for name, period, phase in (("ck250", 4e-9, 0.0), ("ck500", 2e-9, PHASE_500M),
                                ("ck1g", 1e-9, PHASE_1G)):
        delay = CLOCK_START + phase - CLOCK_EDGE / 2
        while delay - period >= 0:
            delay -= period
        lines += clock(name, name, period, delay, vdd)
        lines += clock(name + "b", name + "b", period, delay, vdd, inverted=True)
    return lines


def transmit_side(corner, title, bits):
    """Title, models, cells, supplies, bench clocks and the data inputs of a lane deck."""
    lines = [title, *includes(corner), *supplies(corner.vdd), *bench_clocks(corner.vdd)]
    return lines + data_inputs(bits, corner.vdd, CLOCK_START)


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


def data_inputs(serial_bits, vdd, frames_start):
    """The eight 250 Mb/s inputs that make the serial stream, through the source impedance.

    Each input changes half a 250 MHz period after the edge that samples it.
    """
    lines = []
    frames = len(serial_bits) // 8
    for index in range(8):
        slot = ORDER.index(index)
        bits = [serial_bits[8 * frame + slot] for frame in range(frames)]
        points = nrz(bits, frames_start - FRAME / 2, FRAME, DATA_EDGE, vdd)
        lines += [f"vd{index} d{index}_src 0 {pwl(points)}", f"rd{index} d{index}_src d{index} {DATA_OHMS}"]
    return lines


def aggressor(name, node, bits, launch, edge, ohms, vdd):
    """Bench source with the driver's edge and output impedance."""
    points = nrz(bits, launch - edge / 2, UI, edge, vdd)
    return [f"v{name} {name}_src 0 {pwl(points)}", f"r{name} {name}_src {node} {ohms:.3f}"]


def code_levels(code):
    """Thermometer select bits sel126..sel0 for a delay code 0..127, as node names."""
    if not 0 <= code <= 127:
        raise ValueError(f"delay code {code} out of range")
    return ["sel_on" if bit < code else "sel_off" for bit in range(126, -1, -1)]


def offset_nodes(code):
    return ["os_on" if bit else "os_off" for bit in code]

"""Tests of the figures of the transmitter and receive chain benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import rx_chain_post  # noqa: E402
import tx_post  # noqa: E402
from measure import MeasureError, Waves  # noqa: E402

PS = 1e-12
NS = 1e-9
VDD = 1.2
STEP = 2 * PS


def ramp_wave(t, edges, start_level, rise, fall, vdd=VDD):
    """A waveform that toggles at each edge time (the ramp's mid-point), with linear ramps.

    rise and fall are 0-100 % times, so the 20-80 % time is 0.6 of them.
    """
    v = np.full_like(t, vdd * start_level)
    level = start_level
    for edge in edges:
        level = 1 - level
        span = rise if level else fall
        ramp = np.clip((t - edge) / span + 0.5, 0.0, 1.0)
        v = np.where(t >= edge - span / 2, vdd * (ramp if level else 1 - ramp), v)
    return v


def nrz_edges(bits, start, ui):
    edges, previous = [], bits[0]
    for index, bit in enumerate(bits[1:], start=1):
        if bit != previous:
            edges.append(start + index * ui)
        previous = bit
    return edges


def tx_waves(flip=None, strobe_high=520 * PS, stop=44 * NS):
    t = np.arange(0.0, stop, STEP)
    bits = list(np.tile(tx_post.PATTERN, 8))
    if flip is not None:
        bits[flip] ^= 1
    start = 7.7 * NS - 16 * tx_post.UI
    data = ramp_wave(t, nrz_edges(bits, start, tx_post.UI), bits[0], 100 * PS, 150 * PS)
    strobe_edges = []
    for period in range(int(stop / NS)):
        strobe_edges += [period * NS + 0.3 * NS, period * NS + 0.3 * NS + strobe_high]
    strobe = ramp_wave(t, strobe_edges, 0, 100 * PS, 100 * PS)
    return Waves(t, {"v(dq_pad)": data, "v(dqs_pad)": strobe})


# transmitter

def test_tx_clean_pattern_gives_edges_and_duty():
    figures = tx_post.tx_figures(tx_waves(), VDD)
    assert figures["bit_errors"] == 0
    assert figures["edge_rise_ps"] == pytest.approx(60, abs=3)
    assert figures["edge_fall_ps"] == pytest.approx(90, abs=3)
    assert figures["dqs_duty_error_ps"] == pytest.approx(20, abs=2)


def test_tx_short_strobe_pulse_gives_negative_duty_error():
    figures = tx_post.tx_figures(tx_waves(strobe_high=470 * PS), VDD)
    assert figures["dqs_duty_error_ps"] == pytest.approx(-30, abs=2)


def test_tx_flipped_bit_is_counted():
    assert tx_post.tx_figures(tx_waves(flip=60), VDD)["bit_errors"] == 1


def test_tx_short_run_fails():
    with pytest.raises(MeasureError, match="too early"):
        tx_post.tx_figures(tx_waves(stop=30 * NS), VDD)


def test_tx_missing_vector_fails():
    waves = tx_waves()
    del waves.vectors["v(dqs_pad)"]
    with pytest.raises(MeasureError, match="absent"):
        tx_post.tx_figures(waves, VDD)


# receive chain

def test_delays_after_take_the_latest_clock_edge():
    clock = np.array([1.0, 2.0, 3.0]) * NS
    events = np.array([1.25, 1.5, 3.4]) * NS
    np.testing.assert_allclose(rx_chain_post.delays_after(clock, events),
                               np.array([250, 500, 400]) * PS, atol=1e-18)


def test_delays_after_fail_on_early_event_or_disorder():
    clock = np.array([1.0, 2.0]) * NS
    with pytest.raises(MeasureError, match="before every clock edge"):
        rx_chain_post.delays_after(clock, np.array([0.5]) * NS)
    with pytest.raises(MeasureError, match="time order"):
        rx_chain_post.delays_after(clock[::-1], np.array([2.5]) * NS)
    with pytest.raises(MeasureError, match="no output edge"):
        rx_chain_post.delays_after(clock, np.array([]))


def word_edges(levels, loads):
    edges, level = [], 0
    for value, load in zip(levels, loads):
        if value != level:
            edges.append(load + 150 * PS)
            level = value
    return edges


def chain_waves(flip=None, even_delay=200 * PS, odd_delay=300 * PS, stop=50 * NS, latch_delay=100 * PS,
                shift_delay=200 * PS):
    """Clocks and outputs of a chain that carries PATTERN, one word pair each clk4 period.

    Both latches' delayed clocks follow clko by latch_delay, the even latch passes its bit 50 ps
    after opening and the odd latch 60 ps after its sampler, and each deserialiser's shift clock
    follows clke by shift_delay and its load clock follows clk4 by 150 ps.
    """
    t = np.arange(0.0, stop, STEP)
    pattern = np.array(rx_chain_post.PATTERN)
    clke_delay = 300 * PS
    strobe = ramp_wave(t, [edge for n in range(50) for edge in (n * NS + NS, n * NS + 1.5 * NS)],
                       0, 50 * PS, 50 * PS)
    clke_rise = np.arange(50) * NS + NS + clke_delay
    clke = ramp_wave(t, [edge for rise in clke_rise for edge in (rise, rise + 0.5 * NS)],
                     0, 50 * PS, 50 * PS)
    clko = ramp_wave(t, [edge for rise in clke_rise for edge in (rise, rise + 0.5 * NS)],
                     1, 50 * PS, 50 * PS)

    # serial bit 2k is taken on clke edge k, bit 2k + 1 on the clko edge half a period later
    serial = np.tile(pattern, 8)
    if flip is not None:
        serial[flip] ^= 1
    even_bits, odd_bits = serial[0::2][:50], serial[1::2][:50]
    even = ramp_wave(t, nrz_edges(list(even_bits), clke_rise[0] + even_delay, NS), even_bits[0],
                     40 * PS, 40 * PS)
    odd = ramp_wave(t, nrz_edges(list(odd_bits), clke_rise[0] + 0.5 * NS + odd_delay, NS),
                    odd_bits[0], 40 * PS, 40 * PS)

    # clk4 rises after every fourth clke edge; its word holds the last four bits, q0 oldest
    clk4_rise = clke_rise[3::4] + 100 * PS
    clk4 = ramp_wave(t, [edge for rise in clk4_rise for edge in (rise, rise + 2 * NS)], 0,
                     50 * PS, 50 * PS)
    vectors = {"v(strobe)": strobe, "v(clke)": clke, "v(clko)": clko, "v(clk4)": clk4,
               rx_chain_post.NODES.sampler["even"]: even, rx_chain_post.NODES.sampler["odd"]: odd}

    # retiming latches and the deserialisers' own clocks
    clko_rise = clke_rise + 0.5 * NS
    latch_clock = ramp_wave(t, [edge for rise in clko_rise - NS for edge in (rise, rise + 0.5 * NS)]
                            + [clko_rise[-1]], 0, 50 * PS, 50 * PS)
    latch_clock = np.interp(t - latch_delay, t, latch_clock)
    shift_clock = np.interp(t - shift_delay, t, clke)
    load_clock = np.interp(t - 150 * PS, t, clk4)
    latched_even = ramp_wave(t, nrz_edges(list(even_bits), clko_rise[0] + latch_delay + 50 * PS, NS),
                             even_bits[0], 40 * PS, 40 * PS)
    latched_odd = np.interp(t - 60 * PS, t, odd)
    for side in ("even", "odd"):
        vectors[rx_chain_post.NODES.latch_clock[side]] = latch_clock
        vectors[rx_chain_post.NODES.shift[side]] = shift_clock
        vectors[rx_chain_post.NODES.load[side]] = load_clock
    vectors[rx_chain_post.NODES.latched["even"]] = latched_even
    vectors[rx_chain_post.NODES.latched["odd"]] = latched_odd

    # the first shift stage toggles 120 ps after every shift edge, the others hold
    stage = ramp_wave(t, list(clke_rise + shift_delay + 120 * PS), 0, 40 * PS, 40 * PS)
    for side in ("even", "odd"):
        vectors[rx_chain_post.STAGES[side][0]] = stage
        for name in rx_chain_post.STAGES[side][1:]:
            vectors[name] = np.full_like(t, VDD)
    for side, bits in (("e", even_bits), ("o", odd_bits)):
        for q in range(4):
            levels = [bits[4 * word + q] for word in range(len(clk4_rise))]
            vectors[f"v(q{side}{q})"] = ramp_wave(t, word_edges(levels, clk4_rise), 0, 40 * PS, 40 * PS)
    return Waves(t, vectors)


def test_chain_carries_pattern_and_times_decisions():
    figures = rx_chain_post.chain_figures(chain_waves(), VDD)
    assert figures["bit_errors"] == 0
    assert figures["bits_compared"] >= rx_chain_post.LEAST_BITS
    assert figures["even_decision_ps"] == pytest.approx(200, abs=2)
    assert figures["odd_decision_ps"] == pytest.approx(300, abs=2)
    assert figures["decision_ps"] == pytest.approx(300, abs=2)
    assert figures["clke_delay_ps"] == pytest.approx(300, abs=2)


def test_chain_slower_even_side_is_the_worst():
    figures = rx_chain_post.chain_figures(chain_waves(even_delay=350 * PS, odd_delay=250 * PS), VDD)
    assert figures["decision_ps"] == pytest.approx(350, abs=2)


def test_chain_flipped_bit_is_counted():
    assert rx_chain_post.chain_figures(chain_waves(flip=41), VDD)["bit_errors"] == 1


def test_chain_retiming_margins():
    figures = rx_chain_post.chain_figures(chain_waves(), VDD)

    # odd bit 300 ps after clko rises, its latch closing 600 ps after that; even bit 200 ps
    # after clke rises, its latch closing 1,100 ps after that
    assert figures["odd_latch_setup_ps"] == pytest.approx(300, abs=3)
    assert figures["even_latch_setup_ps"] == pytest.approx(900, abs=3)
    assert figures["latch_setup_ps"] == pytest.approx(300, abs=3)

    # shift edges 700 ps after clko rises; latched bits at 360 ps (odd) and 150 ps (even)
    assert figures["odd_shift_setup_ps"] == pytest.approx(340, abs=3)
    assert figures["even_shift_setup_ps"] == pytest.approx(550, abs=3)
    assert figures["shift_setup_ps"] == pytest.approx(340, abs=3)
    assert figures["even_load_shift_gap_ps"] == pytest.approx(50, abs=3)
    assert figures["odd_load_shift_gap_ps"] == pytest.approx(50, abs=3)
    assert figures["even_load_hold_ps"] == pytest.approx(70, abs=3)
    assert figures["odd_load_setup_ps"] == pytest.approx(930, abs=3)


def test_chain_retiming_worst_side_either_way():
    slow_even = rx_chain_post.chain_figures(chain_waves(even_delay=820 * PS, odd_delay=150 * PS), VDD)
    assert slow_even["even_latch_setup_ps"] == pytest.approx(280, abs=3)
    assert slow_even["latch_setup_ps"] == pytest.approx(280, abs=3)
    slow_odd = rx_chain_post.chain_figures(chain_waves(even_delay=150 * PS, odd_delay=420 * PS), VDD)
    assert slow_odd["odd_latch_setup_ps"] == pytest.approx(180, abs=3)
    assert slow_odd["latch_setup_ps"] == pytest.approx(180, abs=3)


def test_chain_late_odd_bit_gives_a_negative_margin():
    figures = rx_chain_post.chain_figures(chain_waves(odd_delay=300 * PS, shift_delay=-160 * PS), VDD)
    assert figures["odd_shift_setup_ps"] == pytest.approx(-20, abs=3)


def test_chain_missing_latch_clock_fails():
    waves = chain_waves()
    del waves.vectors[rx_chain_post.NODES.latch_clock["odd"]]
    with pytest.raises(MeasureError, match="absent"):
        rx_chain_post.chain_figures(waves, VDD)


def test_chain_missing_word_fails():
    waves = chain_waves()
    del waves.vectors["v(qo2)"]
    with pytest.raises(MeasureError, match="absent"):
        rx_chain_post.chain_figures(waves, VDD)

"""Tests of the strobe delay bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure.delay_line import (StrobeEdges, antiphase_skew, code_steps, duty_errors,  # noqa: E402
                         load_positions, narrowest_pulse, paired_delays, read_strobe)
from measure import MeasureError  # noqa: E402

PS = 1e-12
NS = 1e-9


# Delays and steps

def test_delays_pair_edges_by_index():
    start = np.array([0.0, 1.0, 2.0]) * NS
    end = start + np.array([300, 350, 250]) * PS
    delays = paired_delays(start, end)
    np.testing.assert_allclose(delays, np.array([300, 350, 250]) * PS, atol=1e-18)


def test_lost_pulse_fails():
    start = np.array([0.0, 1.0, 2.0]) * NS
    with pytest.raises(MeasureError, match="3 edges in but 2 out"):
        paired_delays(start, start[:2] + 300 * PS)


def test_delays_match_from_the_end():
    # a start-up glitch leaves one extra output edge at the front
    start = np.array([0.0, 1.0, 2.0]) * NS
    end = np.array([0.15, 0.3, 1.31, 2.32]) * NS
    delays = paired_delays(start, end, 3)
    np.testing.assert_allclose(delays, np.array([300, 310, 320]) * PS, atol=1e-18)
    np.testing.assert_allclose(paired_delays(start, end, 1), [320 * PS], atol=1e-18)
    with pytest.raises(MeasureError, match="4 delays asked"):
        paired_delays(start, end, 4)


def test_output_before_input_fails():
    start = np.array([0.0, 1.0]) * NS
    with pytest.raises(MeasureError, match="precedes"):
        paired_delays(start, start - 10 * PS)


@pytest.mark.parametrize("table, largest_code", [([100, 130, 140, 150], 1),
                                                  ([100, 110, 120, 150], 3)])
def test_largest_step_first_or_last(table, largest_code):
    steps = code_steps(np.array(table) * PS)
    assert steps.largest == pytest.approx(30 * PS)
    assert steps.largest_code == largest_code
    assert steps.smallest == pytest.approx(10 * PS)
    assert steps.range == pytest.approx(50 * PS)


def test_falling_delay_shows_as_negative_step():
    steps = code_steps(np.array([100, 120, 115, 140]) * PS)
    assert steps.smallest == pytest.approx(-5 * PS)
    assert steps.largest == pytest.approx(25 * PS)
    assert code_steps(np.array([140, 100]) * PS).range == pytest.approx(-40 * PS)


def test_one_code_is_no_table():
    with pytest.raises(MeasureError):
        code_steps([1e-9])
    with pytest.raises(MeasureError):
        code_steps([1e-9, np.nan])


# Duty cycle and antiphase

def test_duty_error_sign():
    rise = np.arange(4) * NS
    short = duty_errors(rise, rise + 480 * PS, NS)
    np.testing.assert_allclose(short, -20 * PS, atol=1e-16)
    # with the edges swapped the low time is measured, 520 ps
    np.testing.assert_allclose(duty_errors(rise + 480 * PS, rise + NS, NS), 20 * PS, atol=1e-16)


def test_duty_skips_a_rising_edge_without_fall():
    rise = np.arange(3) * NS
    assert duty_errors(rise, rise[:2] + 500 * PS, NS).size == 2


def edges_with_skew(fall_skew, rise_skew, periods=4):
    rise = np.arange(periods) * NS
    fall = rise + 500 * PS
    empty = np.array([])
    return StrobeEdges(empty, empty, rise, fall, fall + rise_skew, rise + fall_skew)


def test_antiphase_skew_per_edge():
    late, early = antiphase_skew(edges_with_skew(5 * PS, -3 * PS))
    np.testing.assert_allclose(late, 5 * PS, atol=1e-16)
    np.testing.assert_allclose(early, -3 * PS, atol=1e-16)


def test_antiphase_needs_equal_counts():
    edges = edges_with_skew(0.0, 0.0)
    with pytest.raises(MeasureError, match="clko"):
        antiphase_skew(edges._replace(clko_fall=edges.clko_fall[:-1]))


# Pulses

@pytest.mark.parametrize("narrow", [0, 3])
def test_narrowest_high_pulse_first_or_last(narrow):
    rise = np.arange(4) * NS
    fall = rise + 500 * PS
    fall[narrow] = rise[narrow] + 120 * PS
    assert narrowest_pulse(rise, fall) == pytest.approx(120 * PS)


def test_narrowest_low_pulse():
    rise = np.array([0.0, 1.0, 1.9]) * NS
    fall = np.array([0.5, 1.8]) * NS
    assert narrowest_pulse(rise, fall) == pytest.approx(100 * PS)


def test_pulses_must_alternate():
    with pytest.raises(MeasureError, match="alternate"):
        narrowest_pulse(np.array([0.0, 0.2]) * NS, np.array([0.5]) * NS)
    with pytest.raises(MeasureError, match="two edges"):
        narrowest_pulse(np.array([0.0]), np.array([]))


# Waveform files

def clock(t, first_rise, vdd=1.2, edge=50 * PS, inverted=False):
    """1 GHz clock with linear edges whose mid-rail crossings are known."""
    phase = np.mod(t - first_rise + edge / 2, NS)
    high = np.clip(phase / edge, 0, 1) - np.clip((phase - 500 * PS) / edge, 0, 1)
    high[t < first_rise - edge / 2] = 0.0
    return vdd * (1 - high if inverted else high)


def write_waves(path, columns):
    t = np.arange(0, 4 * NS, 5 * PS)
    header = "time " + " ".join(columns)
    rows = np.column_stack([t] + [columns[name](t) for name in columns])
    path.write_text(header + "\n" + "\n".join(" ".join(f"{x:.9e}" for x in row) for row in rows))


def test_edges_from_file(tmp_path):
    path = tmp_path / "strobe.txt"
    write_waves(path, {"v(in)": lambda t: clock(t, 0.5 * NS),
                       "v(clke)": lambda t: clock(t, 0.8 * NS),
                       "v(clko)": lambda t: clock(t, 0.81 * NS, inverted=True)})
    edges = read_strobe(path, 1.2)
    delays = paired_delays(edges.in_rise[:edges.clke_rise.size], edges.clke_rise)
    np.testing.assert_allclose(delays, 300 * PS, atol=0.1 * PS)
    late, early = antiphase_skew(edges)
    np.testing.assert_allclose(late, 10 * PS, atol=0.1 * PS)
    np.testing.assert_allclose(early, 10 * PS, atol=0.1 * PS)


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_strobe(tmp_path / "absent.txt", 1.2)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "strobe.txt"
    path.write_text("time v(in) v(clke) v(clko)\n0 0 0 1.2\n1e-12 0.1 x 1.2\n")
    with pytest.raises(MeasureError, match="non-numeric"):
        read_strobe(path, 1.2)


def test_repeated_final_time_is_dropped(tmp_path):
    path = tmp_path / "strobe.txt"
    write_waves(path, {"v(in)": lambda t: clock(t, 0.5 * NS),
                       "v(clke)": lambda t: clock(t, 0.8 * NS),
                       "v(clko)": lambda t: clock(t, 0.81 * NS, inverted=True)})
    lines = path.read_text().splitlines()
    path.write_text("\n".join(lines + [lines[-1]]) + "\n")
    assert read_strobe(path, 1.2).clke_rise.size == 4


def test_time_running_backwards_fails(tmp_path):
    path = tmp_path / "strobe.txt"
    path.write_text("time v(in) v(clke) v(clko)\n0 0 0 1.2\n2e-12 0 0 1.2\n1e-12 0 0 1.2\n")
    with pytest.raises(MeasureError, match="not increasing"):
        read_strobe(path, 1.2)


def test_file_without_a_clock_fails(tmp_path):
    path = tmp_path / "strobe.txt"
    write_waves(path, {"v(in)": lambda t: clock(t, 0.5 * NS),
                       "v(clke)": lambda t: clock(t, 0.8 * NS)})
    with pytest.raises(MeasureError, match="v\\(clko\\)"):
        read_strobe(path, 1.2)


# Load positions

LINE = """* two loaded stages
.subckt dly_line in sel1 sel0 out vdd vss
XPI n0 in vdd vdd sg13_lv_pmos w=1u l=0.13u
XNI n0 in vss vss sg13_lv_nmos w=0.5u l=0.13u
XP1 n1 n0 vdd vdd sg13_lv_pmos w=1u l=0.13u  $ a comment
XN1 n1 n0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XPO out n1 vdd vdd sg13_lv_pmos w=1u l=0.13u
XNO out n1 vss vss sg13_lv_nmos w=0.5u l=0.13u
XC0 n1 b0 cap_cmim w=2u l=2u
XS0 b0 sel0 vss vss sg13_lv_nmos w=0.5u l=0.13u
XS1 n0 sel1
+ c1 vss sg13_lv_nmos w=0.3u l=0.13u
XC1 c1 vss cap_cmim w=2u l=2u
.ends dly_line
"""


def test_load_positions_follow_the_chain():
    loads = load_positions(LINE)
    assert sorted(loads) == [0, 1]
    assert loads[0].fraction == pytest.approx(2 / 3)
    assert loads[1].fraction == pytest.approx(1 / 3)
    # n1 follows the input, n0 is its inverse
    assert not loads[0].inverted
    assert loads[1].inverted


def test_select_gating_two_devices_fails():
    second = "XS2 n1 sel1 c2 vss sg13_lv_nmos w=0.3u l=0.13u\n"
    broken = LINE.replace("XC1 c1 vss", second + "XC1 c1 vss")
    with pytest.raises(MeasureError, match="sel1 gates 2"):
        load_positions(broken)


def test_absent_line_fails():
    with pytest.raises(MeasureError, match="no .subckt dly_line"):
        load_positions(LINE.replace("dly_line", "other_line"))


# Code sweep's select timing

def test_sweep_switches_each_load_after_its_edge_passes():
    import dly
    from measure.delay_line import Load

    # Positions out of order along the line, as in the drawn line's rotation over its stages
    fractions = [0.5] + [0.9] * 63 + [0.1] * 63
    loads = {bit: Load(fraction, False) for bit, fraction in enumerate(fractions)}
    line0, line127 = 1.0 * NS, 1.0 * NS + 127 * 20 * PS
    selects, _ = dly.sweep_selects(loads, line0, line127)

    def switch(bit):
        edge = dly.STROBE_START + (dly.WARMUP + bit) * dly.PERIOD + dly.PERIOD / 2
        return selects[bit][0][0] - edge - dly.SWITCH_AFTER_EDGE

    # load 0 sees the bare line, load 64 the 63 loads at 0.9 ahead of it and load 0 before it
    assert switch(0) == pytest.approx(0.5 * line0, abs=0.01 * PS)
    assert switch(64) == pytest.approx(0.1 * line0 + 0 * 20 * PS, abs=0.01 * PS)
    assert switch(63) == pytest.approx(0.9 * line0 + 63 * 20 * PS, abs=0.01 * PS)

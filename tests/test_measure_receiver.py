import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
from measure import receiver as measure  # noqa: E402


def step_response(threshold, low=0.5, high=0.7, step=0.001, swing=1.2):
    x = np.arange(low, high + step / 2, step)
    return x, np.where(x < threshold, -swing, swing) + 0.0 * x


# crossing

def test_crossing_linear_ramp():
    x = np.linspace(0.5, 0.7, 201)
    y = 40.0 * (x - 0.6123)
    assert measure.crossing(x, y) == pytest.approx(0.6123, abs=1e-9)


def test_crossing_step_lands_between_grid_points():
    x, y = step_response(0.6034)
    assert measure.crossing(x, y) == pytest.approx(0.6035, abs=1e-9)


def test_crossing_level_other_than_zero():
    x = np.linspace(0.0, 1.0, 11)
    assert measure.crossing(x, 2.0 * x, level=1.0) == pytest.approx(0.5)


def test_crossing_rejects_falling_output():
    x = np.linspace(0.5, 0.7, 201)
    with pytest.raises(ValueError, match="falls"):
        measure.crossing(x, -40.0 * (x - 0.6))


def test_crossing_rejects_no_crossing():
    x = np.linspace(0.5, 0.7, 201)
    with pytest.raises(ValueError, match="no crossing"):
        measure.crossing(x, x + 1.0)


def test_crossing_rejects_several_crossings():
    x = np.linspace(0.0, 1.0, 101)
    with pytest.raises(ValueError, match="crossings"):
        measure.crossing(x, np.sin(12 * x))


def test_crossing_rejects_garbled_input():
    x = np.linspace(0.5, 0.7, 5)
    with pytest.raises(ValueError):
        measure.crossing(x, np.array([-1.0, -1.0, np.nan, 1.0, 1.0]))
    with pytest.raises(ValueError):
        measure.crossing(x, np.ones(4))
    with pytest.raises(ValueError):
        measure.crossing(x[::-1], np.array([-1.0, -1.0, 0.5, 1.0, 1.0]))


# worst error

def test_worst_error_picks_largest_either_order():
    assert measure.worst_error([0.603, 0.590], 0.6) == pytest.approx(0.010)
    assert measure.worst_error([0.590, 0.603], 0.6) == pytest.approx(0.010)
    assert measure.worst_error([0.612, 0.595], 0.6) == pytest.approx(0.012)
    assert measure.worst_error([0.595, 0.612], 0.6) == pytest.approx(0.012)


def test_worst_error_rejects_empty_or_nan():
    with pytest.raises(ValueError):
        measure.worst_error([], 0.6)
    with pytest.raises(ValueError):
        measure.worst_error([0.6, float("nan")], 0.6)


# DAC

def test_dac_figures_known_values():
    lsb, span = measure.dac_figures(0.600, 0.600 + 31 * 0.0025, 0.600 - 31 * 0.0024, 31)
    assert lsb == pytest.approx(0.00245)
    assert span == pytest.approx(31 * 0.0024)


def test_dac_range_is_the_smaller_side_either_way():
    _, span = measure.dac_figures(0.0, 0.080, -0.060, 31)
    assert span == pytest.approx(0.060)
    _, span = measure.dac_figures(0.0, 0.060, -0.080, 31)
    assert span == pytest.approx(0.060)


def test_dac_rejects_swapped_sign():
    with pytest.raises(ValueError, match="wrong way"):
        measure.dac_figures(0.6, 0.6 - 0.07, 0.6 + 0.07, 31)


def test_dac_rejects_dead_half():
    with pytest.raises(ValueError):
        measure.dac_figures(0.6, 0.6, 0.53, 31)


# input pole

def test_input_tau_single_pole():
    tau = 25e-12
    frequency = 1e9
    ratio = 1 + 1j * 2 * math.pi * frequency * tau  # v(pad)/v(gin) of an RC
    assert measure.input_tau(ratio.imag, frequency) == pytest.approx(tau)


def test_input_tau_rejects_lead_and_bad_frequency():
    with pytest.raises(ValueError):
        measure.input_tau(-0.1, 1e9)
    with pytest.raises(ValueError):
        measure.input_tau(0.1, 0.0)


# codes

def test_signed_code_sign_magnitude():
    assert measure.signed_code(32) == 0
    assert measure.signed_code(0) == 0
    assert measure.signed_code(33) == 1
    assert measure.signed_code(1) == -1
    assert measure.signed_code(63) == 31
    assert measure.signed_code(31) == -31


def test_signed_code_rejects_out_of_range():
    for code in (-1, 64, 3.5):
        with pytest.raises(ValueError):
            measure.signed_code(code)


# ngspice output

def test_parse_values_reads_prints_and_measures():
    text = "vddr_cal = 9.7360000000e-01\npg_cal = 6.3620000000e-01\nth_tau              =  6.015000e-01\n"
    values = measure.parse_values(text, ["vddr_cal", "pg_cal", "th_tau"])
    assert values == {"vddr_cal": pytest.approx(0.9736), "pg_cal": pytest.approx(0.6362),
                      "th_tau": pytest.approx(0.6015)}


def test_parse_values_rejects_missing_repeated_or_garbled():
    with pytest.raises(ValueError, match="0 times"):
        measure.parse_values("pg_cal = 0.6\n", ["vddr_cal"])
    with pytest.raises(ValueError, match="2 times"):
        measure.parse_values("vddr_cal = 0.9\nvddr_cal = 0.8\n", ["vddr_cal"])
    with pytest.raises(ValueError, match="no number"):
        measure.parse_values("vddr_cal = abc\n", ["vddr_cal"])


def test_read_columns(tmp_path):
    path = tmp_path / "sweep.dat"
    x = np.linspace(0.5, 0.7, 5)
    path.write_text("".join(f"{a} {-a} {a} {2 * a}\n" for a in x))
    scale, values = measure.read_columns(str(path), 2)
    assert scale == pytest.approx(x)
    assert values[:, 1] == pytest.approx(2 * x)
    assert values[:, 0] == pytest.approx(-x)


def test_read_columns_rejects_wrong_shape_and_garbage(tmp_path):
    path = tmp_path / "sweep.dat"
    path.write_text("0.5 1 0.5 2\n0.6 1 0.6 2\n")
    with pytest.raises(ValueError):
        measure.read_columns(str(path), 3)
    path.write_text("0.5 1\n0.6 x\n")
    with pytest.raises(ValueError):
        measure.read_columns(str(path), 1)
    with pytest.raises(ValueError):
        measure.read_columns(str(tmp_path / "missing.dat"), 1)


# PRBS edge delays

def bit_wave(bits, delay_rise, delay_fall, unit=500e-12, step=5e-12, edge=40e-12, swing=1.2):
    """Pad and output of a receiver with fixed delays: ramps through the bit boundaries."""
    t = np.arange(0.0, (len(bits) + 2) * unit, step)

    def levels(shift_rise, shift_fall):
        wave = np.zeros_like(t)
        level = 0
        for k, bit in enumerate(bits):
            if bit == level:
                continue
            start = (k + 1) * unit + (shift_rise if bit else shift_fall)
            ramp = np.clip((t - start) / edge + 0.5, 0.0, 1.0)
            wave = wave + (ramp if bit else -ramp) * swing
            level = bit
        return wave

    pad = levels(0.0, 0.0)
    out = levels(delay_rise, delay_fall) - swing / 2
    return t, pad, out


BITS = [0, 1, 1, 0, 1, 0, 0, 0, 1, 1, 1, 0, 1, 0]


def test_edge_delays_known_rise_and_fall():
    t, pad, out = bit_wave(BITS, 300e-12, 260e-12)
    rising, falling = measure.edge_delays(t, pad, out, 0.6, 0.0, 0.1, 0.4, 990e-12)
    assert rising.size == 4 and falling.size == 4
    assert rising == pytest.approx(np.full(4, 300e-12), abs=1e-13)
    assert falling == pytest.approx(np.full(4, 260e-12), abs=1e-13)


def test_edge_delays_longer_than_a_bit():
    t, pad, out = bit_wave(BITS, 700e-12, 620e-12)
    rising, falling = measure.edge_delays(t, pad, out, 0.6, 0.0, 0.1, 0.4, 990e-12)
    assert rising == pytest.approx(np.full(4, 700e-12), abs=1e-13)
    assert falling == pytest.approx(np.full(4, 620e-12), abs=1e-13)


def test_edge_delays_reject_an_inverted_output():
    t, pad, out = bit_wave(BITS, 300e-12, 300e-12)
    with pytest.raises(ValueError):
        measure.edge_delays(t, pad, -out, 0.6, 0.0, 0.1, 0.4, 400e-12)


def test_edge_delays_reject_a_missing_output_edge():
    t, pad, out = bit_wave(BITS, 300e-12, 260e-12)
    out[t > 5.2e-9] = out[np.searchsorted(t, 5.2e-9)]
    with pytest.raises(ValueError):
        measure.edge_delays(t, pad, out, 0.6, 0.0, 0.1, 0.4, 990e-12)


def test_edge_delays_reject_garbled_input():
    t, pad, out = bit_wave(BITS, 300e-12, 260e-12)
    broken = out.copy()
    broken[100] = np.nan
    with pytest.raises(ValueError):
        measure.edge_delays(t, pad, broken, 0.6, 0.0, 0.1, 0.4, 990e-12)
    with pytest.raises(ValueError):
        measure.edge_delays(t, pad[:-1], out, 0.6, 0.0, 0.1, 0.4, 990e-12)
    with pytest.raises(ValueError):
        measure.edge_delays(t, np.zeros_like(pad), out, 0.6, 0.0, 0.1, 0.4, 990e-12)


def test_duty_cycle_error_sign_and_size():
    assert measure.duty_cycle_error([300e-12, 310e-12], [260e-12, 270e-12]) == pytest.approx(40e-12)
    assert measure.duty_cycle_error([260e-12, 270e-12], [300e-12, 310e-12]) == pytest.approx(-40e-12)
    with pytest.raises(ValueError):
        measure.duty_cycle_error([], [300e-12])
    with pytest.raises(ValueError):
        measure.duty_cycle_error([np.nan], [300e-12])


def test_data_dependent_jitter_spans_both_senses_either_order():
    assert measure.data_dependent_jitter([300e-12, 312e-12], [255e-12, 262e-12]) == pytest.approx(57e-12)
    assert measure.data_dependent_jitter([255e-12, 262e-12], [300e-12, 312e-12]) == pytest.approx(57e-12)
    with pytest.raises(ValueError):
        measure.data_dependent_jitter([300e-12], [])


# VDDR windows

def test_window_mean_averages_over_time_not_points():
    t = np.array([0.0, 1.0, 1.1, 1.2, 4.0])
    v = np.array([1.0, 1.0, 3.0, 3.0, 3.0])
    # uneven steps: 1 s at 1 V, a 0.1 s ramp, then 2.9 s at 3 V
    assert measure.window_mean(t, v, 0.0, 4.0) == pytest.approx((1.0 + 0.2 + 3 * 2.9) / 4.0)


def test_peak_deviation_either_sense_and_window():
    t = np.linspace(0.0, 10.0, 101)
    v = np.full_like(t, 1.0)
    v[20] = 0.97
    v[70] = 1.02
    assert measure.peak_deviation(t, v, 1.0, 0.0, 10.0) == pytest.approx(0.03)
    assert measure.peak_deviation(t, v, 1.0, 5.0, 10.0) == pytest.approx(0.02)
    v[20], v[70] = 1.02, 0.97
    assert measure.peak_deviation(t, v, 1.0, 0.0, 10.0) == pytest.approx(0.03)


def test_windows_reject_bad_traces():
    t = np.linspace(0.0, 10.0, 101)
    v = np.ones_like(t)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, 5.0, 12.0)
    with pytest.raises(ValueError):
        measure.window_mean(t, v, 6.0, 5.0)
    broken = v.copy()
    broken[3] = np.inf
    with pytest.raises(ValueError):
        measure.peak_deviation(t, broken, 1.0, 0.0, 10.0)
    with pytest.raises(ValueError):
        measure.peak_deviation(t[::-1], v, 1.0, 0.0, 10.0)


# last point of an ASCII raw file

CASES = os.path.join(os.path.dirname(__file__), "cases")


def test_read_last_point_takes_the_last_point_by_name():
    point = measure.read_last_point(os.path.join(CASES, "rx_step_good.raw"))
    assert point["res-sweep"] == pytest.approx(2001.0)
    assert point["v(vref)"] == pytest.approx(0.6221)
    assert point["v(rxp1)"] == pytest.approx(0.9)
    assert point["vdd#branch"] == pytest.approx(-1.6e-4)


@pytest.mark.parametrize("name", ["rx_step_short.raw", "rx_step_garbled.raw", "rx_step_nan.raw",
                                  "rx_step_count.raw", "rx_step_binary_header.raw", "missing.raw"])
def test_read_last_point_rejects_bad_files(name):
    with pytest.raises(ValueError):
        measure.read_last_point(os.path.join(CASES, name))

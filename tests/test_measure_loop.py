import math
import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
from measure import loop as measure  # noqa: E402
from measure.waves import MeasureError  # noqa: E402

FREQ = np.logspace(0, 11, 221)


def injections(gain, z_x, z_y):
    """What the two runs read at a break with forward impedance z_x and return impedance z_y."""
    forward = gain * (z_x + z_y) / z_x
    tv = forward + z_y / z_x
    ti = (1 + forward) * z_x / z_y
    v_x = 1 / (1 + tv)
    v_y = -tv * v_x
    i_series = ti / (1 + ti)
    return v_x, v_y, i_series


def two_pole(a0, p1, p2):
    s = 1j * FREQ
    return a0 / ((1 + s / p1) * (1 + s / p2))


def two_pole_margin(a0, p1, p2):
    # |T| = 1 solves a quadratic in w^2
    b = p1 ** 2 + p2 ** 2
    c = p1 ** 2 * p2 ** 2 * (1 - a0 ** 2)
    w2 = (-b + math.sqrt(b * b - 4 * c)) / 2
    w = math.sqrt(w2)
    return w, 180 - math.degrees(math.atan(w / p1)) - math.degrees(math.atan(w / p2))


# double injection

def test_injections_give_back_the_loop_gain_with_loaded_sides():
    gain = two_pole(100.0, 1e5, 3e7)
    z_x = 1 / (1e-5 + 1j * FREQ * 1e-12)
    z_y = 2e3 + 0 * FREQ
    tv, ti = measure.injection_ratios(*injections(gain, z_x, z_y))
    assert np.allclose(measure.loop_gain(tv, ti), gain, rtol=1e-9)
    # the voltage ratio alone is off where the sides load each other
    assert abs(tv[0] / gain[0] - 1) > 0.01


def test_two_pole_phase_margin_and_crossover_match_the_analytic_answer():
    a0, p1, p2 = 1e3, 2e3, 2e6
    gain = two_pole(a0, p1, p2)
    v_x, v_y, i_series = injections(gain, 1e6 + 0 * FREQ, 1e3 + 0 * FREQ)
    frequency, margin = measure.crossover(FREQ, measure.loop_gain(*measure.injection_ratios(v_x, v_y, i_series)))
    w, expected = two_pole_margin(a0, p1, p2)
    assert frequency == pytest.approx(w, rel=0.02)
    assert margin == pytest.approx(expected, abs=0.3)
    assert 40 < expected < 60


def test_a_swapped_voltage_ratio_is_caught():
    gain = two_pole(1e3, 2e3, 5e7)
    v_x, v_y, i_series = injections(gain, 1e6 + 0 * FREQ, 1e3 + 0 * FREQ)
    tv, ti = measure.injection_ratios(v_y, v_x, i_series)
    with pytest.raises(MeasureError):
        measure.crossover(FREQ, measure.loop_gain(tv, ti))


def test_a_sign_error_in_the_gain_is_caught():
    with pytest.raises(MeasureError, match="negative-feedback"):
        measure.crossover(FREQ, -two_pole(1e3, 2e3, 5e7))


def test_three_pole_gain_margin_and_phase_margin():
    # T = 4 / (1 + s/p)^3: phase -180 deg at p sqrt(3), where |T| = 4/8; |T| = 1 at p sqrt(4^(2/3) - 1)
    p = 1e7
    gain = 4.0 / (1 + 1j * FREQ / p) ** 3
    frequency, margin = measure.gain_margin(FREQ, gain)
    assert frequency == pytest.approx(p * math.sqrt(3), rel=0.01)
    assert margin == pytest.approx(20 * math.log10(2), abs=0.05)
    crossing, phase = measure.crossover(FREQ, gain)
    x = math.sqrt(4 ** (2 / 3) - 1)
    assert crossing == pytest.approx(p * x, rel=0.01)
    assert phase == pytest.approx(180 - 3 * math.degrees(math.atan(x)), abs=0.3)


def test_no_crossover_fails():
    with pytest.raises(MeasureError, match="no crossover"):
        measure.crossover(FREQ, two_pole(0.5, 1e3, 1e6))
    with pytest.raises(MeasureError, match="no crossover"):
        measure.crossover(FREQ[:50], two_pole(1e3, 1e3, 1e9)[:50])


def test_no_phase_crossing_gives_no_gain_margin():
    with pytest.raises(MeasureError, match="no gain margin"):
        measure.gain_margin(FREQ, two_pole(1e3, 2e3, 5e7))


def test_garbled_loop_data_fails():
    gain = two_pole(1e3, 2e3, 5e7)
    broken = gain.copy()
    broken[40] = np.nan
    with pytest.raises(MeasureError):
        measure.crossover(FREQ, broken)
    with pytest.raises(MeasureError):
        measure.crossover(FREQ[:-1], gain)
    with pytest.raises(MeasureError):
        measure.crossover(FREQ[::-1], gain)
    with pytest.raises(MeasureError):
        measure.loop_gain(gain, gain[:-1])
    with pytest.raises(MeasureError):
        measure.injection_ratios(np.zeros(5), np.ones(5), np.ones(5))


# supply rejection

def test_rejection_of_a_one_pole_transfer():
    supply = np.ones_like(FREQ, dtype=complex)
    output = 0.01 * (1 + 1j * FREQ / 1e6)
    assert measure.rejection_db(FREQ, output, supply, 1.0) == pytest.approx(40.0, abs=0.01)
    assert measure.rejection_db(FREQ, output, supply, 1e6) == pytest.approx(40 - 10 * math.log10(2), abs=0.05)
    assert measure.rejection_db(FREQ, output, supply, 1e8) == pytest.approx(0.0, abs=0.05)
    with pytest.raises(MeasureError, match="outside the sweep"):
        measure.rejection_db(FREQ, output, supply, 1e12)


# steps

def step_trace(first, second):
    t = np.linspace(0, 20e-9, 2001)
    v = np.full_like(t, 1.0)
    v[(t > 2e-9) & (t < 3e-9)] += first
    v[(t > 12e-9) & (t < 13e-9)] += second
    return t, v


def test_worst_deviation_picks_the_larger_window_in_both_orders():
    windows = ((1e-9, 11e-9), (11e-9, 19e-9))
    t, v = step_trace(0.003, -0.005)
    assert measure.worst_deviation(t, v, 1.0, windows) == (pytest.approx(0.005), 1)
    t, v = step_trace(-0.005, 0.003)
    assert measure.worst_deviation(t, v, 1.0, windows) == (pytest.approx(0.005), 0)
    assert measure.signed_peak(t, v, 1.0, 1e-9, 11e-9) == pytest.approx(-0.005)


def test_step_windows_outside_the_trace_fail():
    t, v = step_trace(0.003, -0.005)
    with pytest.raises(MeasureError):
        measure.worst_deviation(t, v, 1.0, ((15e-9, 25e-9),))
    with pytest.raises(MeasureError):
        measure.worst_deviation(t, v, 1.0, ())
    v[100] = np.nan
    with pytest.raises(MeasureError):
        measure.signed_peak(t, v, 1.0, 1e-9, 11e-9)


def test_settling_of_an_exponential_against_its_analytic_time():
    tau, amplitude, band, span = 3e-9, 0.02, 1e-3, 1e-9
    t = np.linspace(0, 60e-9, 60001)
    start = 10e-9
    v = 0.9 + np.where(t > start, -amplitude * np.exp(-(t - start) / tau), 0.0)
    settle, final = measure.settling_time(t, v, start, band, span, 4e-9)
    # the span average of the exponential is itself an exponential, k times as large
    k = (math.exp(span / tau) - 1) * tau / span
    assert settle == pytest.approx(tau * math.log(amplitude * k / band), rel=0.01)
    assert final == pytest.approx(0.9, abs=1e-5)


def test_a_step_that_never_settles_or_never_moves_fails():
    t = np.linspace(0, 60e-9, 6001)
    ringing = 0.9 + 0.01 * np.sin(2 * np.pi * 1e8 * t) * (t > 10e-9)
    with pytest.raises(MeasureError, match="still outside"):
        measure.settling_time(t, ringing, 10e-9, 1e-3, 1e-9, 4e-9)
    with pytest.raises(MeasureError, match="never leaves"):
        measure.settling_time(t, 0.9 + 0 * t, 10e-9, 1e-3, 1e-9, 4e-9)


def test_end_slope_of_a_ramp_and_a_short_trace():
    t = np.linspace(0, 70e-9, 7001)
    v = 0.9 + 0.45e6 * t
    assert measure.end_slope(t, v, 10e-9) == pytest.approx(0.45e6, rel=1e-6)
    with pytest.raises(MeasureError):
        measure.end_slope(t, v, 100e-9)


# calibration codes from the log

CASES = os.path.join(os.path.dirname(__file__), "cases")


def calibration_log():
    with open(os.path.join(CASES, "loop_calibration_tt.log")) as handle:
        return handle.read()


def test_calibration_codes_step_one_code_past_the_trip():
    assert measure.calibration_codes(calibration_log()) == (1, -2)


def test_calibration_outputs_on_one_side_fail():
    text = calibration_log().replace("d5 = 1.1999998802e+00", "d5 = -1.1999998802e+00")
    with pytest.raises(MeasureError, match="opposite sides"):
        measure.calibration_codes(text)


def test_calibration_trip_at_the_dac_edge_fails():
    text = calibration_log().replace("trip_above = 0", "trip_above = 31").replace("trip_below = -1", "trip_below = 30")
    with pytest.raises(MeasureError, match="outside|no code beyond"):
        measure.calibration_codes(text)


def test_calibration_log_garbled_or_missing_fails():
    with pytest.raises(MeasureError):
        measure.calibration_codes(calibration_log().replace("d3 = -1.199999880e+00", "d3 = abc"))
    with pytest.raises(MeasureError):
        measure.calibration_codes(calibration_log().replace("trip_below = -1\n", ""))
    with pytest.raises(MeasureError, match="whole"):
        measure.calibration_codes(calibration_log().replace("trip_above = 0", "trip_above = 0.5"))


def test_margins_of_one_state_from_its_injections():
    gain = 4.0 / (1 + 1j * FREQ / 1e7) ** 3
    dc, frequency, margin, gain_db = measure.margins(FREQ, *injections(gain, 1e6 + 0 * FREQ, 1e3 + 0 * FREQ))
    assert dc == pytest.approx(20 * math.log10(4.0), abs=1e-6)
    assert frequency == pytest.approx(1e7 * math.sqrt(4 ** (2 / 3) - 1), rel=0.01)
    assert margin == pytest.approx(180 - 3 * math.degrees(math.atan(math.sqrt(4 ** (2 / 3) - 1))), abs=0.3)
    assert gain_db == pytest.approx(20 * math.log10(2), abs=0.05)

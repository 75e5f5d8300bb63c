import os
import sys

import numpy as np
import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
from measure import pulse  # noqa: E402


def time_past(points, threshold):
    """Time the PWL pulse spends past threshold, from a fine resampling."""
    times, volts = zip(*points)
    t = np.linspace(0.0, times[-1], 200001)
    v = np.interp(t, times, volts)
    past = v > threshold if volts[2] > threshold else v < threshold
    return past.sum() * (t[1] - t[0])


# pulse shape

def test_rising_pulse_width_and_peak():
    points = pulse.pulse_points(0.0, 0.6, 0.15, 500e-12, 0.5e-9, 90e-12)
    assert points[2][1] == pytest.approx(0.75)
    assert points[1] == (0.5e-9, 0.0)
    assert points[-1][1] == 0.0
    assert time_past(points, 0.6) == pytest.approx(500e-12, abs=0.2e-12)


def test_falling_pulse_width_and_peak():
    points = pulse.pulse_points(1.2, 0.6, 0.1, 250e-12, 0.5e-9, 90e-12)
    assert points[2][1] == pytest.approx(0.5)
    assert time_past(points, 0.6) == pytest.approx(250e-12, abs=0.2e-12)


def test_edges_span_the_ramp_whatever_the_amplitude():
    for amplitude in (0.05, 0.3):
        points = pulse.pulse_points(0.0, 0.6, amplitude, 500e-12, 0.0, 90e-12)
        assert points[2][0] - points[1][0] == pytest.approx(90e-12)
        assert points[4][0] - points[3][0] == pytest.approx(90e-12)


def test_pulse_narrower_than_its_edges_fails():
    with pytest.raises(ValueError, match="narrower"):
        pulse.pulse_points(0.0, 0.6, 0.6, 20e-12, 0.0, 90e-12)


def test_pulse_rejects_bad_settings():
    with pytest.raises(ValueError):
        pulse.pulse_points(0.6, 0.6, 0.1, 500e-12, 0.0, 90e-12)
    with pytest.raises(ValueError):
        pulse.pulse_points(0.0, 0.6, -0.1, 500e-12, 0.0, 90e-12)
    with pytest.raises(ValueError):
        pulse.pulse_points(0.0, 0.6, float("nan"), 500e-12, 0.0, 90e-12)


def test_pwl_source_line():
    line = pulse.pwl_source("vsrc1", "src1", [(0.0, 0.0), (1e-9, 0.75)])
    assert line == "vsrc1 src1 0 pwl(0.000000e+00 0.00000 1.000000e-09 0.75000)"


# output judged at rxp-rxn

def output(rest, swing, start, stop):
    t = np.linspace(0.0, 3e-9, 3001)
    return t, np.where((t > start) & (t < stop), swing, rest)


def test_taken_rising_and_falling():
    t, out = output(-1.2, 1.2, 1.0e-9, 1.4e-9)
    assert pulse.taken(t, out, 0.5e-9, 2.0e-9, 0.6)
    t, out = output(1.2, -1.2, 1.0e-9, 1.4e-9)
    assert pulse.taken(t, out, 0.5e-9, 2.0e-9, -0.6)


def test_runt_below_the_level_is_not_taken():
    t, out = output(-1.2, 0.5, 1.0e-9, 1.4e-9)
    assert not pulse.taken(t, out, 0.5e-9, 2.0e-9, 0.6)


def test_output_after_the_window_is_not_taken():
    t, out = output(-1.2, 1.2, 2.2e-9, 2.6e-9)
    assert not pulse.taken(t, out, 0.5e-9, 2.0e-9, 0.6)


def test_output_resting_on_the_wrong_side_fails():
    t, out = output(1.2, 1.2, 1.0e-9, 1.4e-9)
    with pytest.raises(ValueError, match="rests"):
        pulse.taken(t, out, 0.5e-9, 2.0e-9, 0.6)


def test_taken_rejects_garbled_input():
    t, out = output(-1.2, 1.2, 1.0e-9, 1.4e-9)
    out[10] = np.nan
    with pytest.raises(ValueError):
        pulse.taken(t, out, 0.5e-9, 2.0e-9, 0.6)
    with pytest.raises(ValueError):
        pulse.taken(t[:-1], out, 0.5e-9, 2.0e-9, 0.6)
    with pytest.raises(ValueError, match="outside"):
        pulse.taken(t, np.nan_to_num(out), 0.5e-9, 4.0e-9, 0.6)


# bisection

def test_halve_both_ways():
    assert pulse.halve(0.0, 0.4, True) == (0.0, 0.2)
    assert pulse.halve(0.0, 0.4, False) == (0.2, 0.4)
    with pytest.raises(ValueError):
        pulse.halve(0.4, 0.0, True)


def test_bisection_finds_a_known_edge():
    low, high = 0.0, 0.4
    for _ in range(5):
        low, high = pulse.halve(low, high, (low + high) / 2 >= 0.137)
    assert low < 0.137 <= high
    assert high - low == pytest.approx(0.0125)


# dead time and area past the threshold

DT = 500e-12 / 32


def triangle(base=0.0, peak=1.2):
    """A 1.2 V triangle 500 ps wide at 0.6 V, crossing it on grid points at 500 and 1000 ps."""
    return [(0.0, base), (250e-12, base), (750e-12, peak), (1250e-12, base)]


def test_area_of_a_triangle_past_a_dead_time():
    # 150 mV ns in all, 12 mV ns of it in the first 100 ps; the sum runs on the model's step
    assert pulse.pulse_area(triangle(), 0.6, 0.0, DT) == pytest.approx(150e-12, rel=0.04)
    assert pulse.pulse_area(triangle(), 0.6, 100e-12, DT) == pytest.approx(138e-12, rel=0.04)


def test_area_of_a_falling_pulse_counts_below_the_threshold():
    assert pulse.pulse_area(triangle(1.2, 0.0), 0.6, 100e-12, DT) == pytest.approx(138e-12, rel=0.04)


def test_area_of_a_pulse_that_never_returns_fails():
    with pytest.raises(ValueError, match="never"):
        pulse.pulse_area([(0.0, 0.0), (1e-9, 1.2)], 0.6, 0.0, DT)


def area_curve_points(dead, area, ramp=90e-12):
    """Boundary pulses of a receiver with a known dead time and area, found by bisection."""
    points = []
    for amplitude in (0.3, 0.12):
        low, high = 50e-12, 5e-9
        for _ in range(60):
            width = (low + high) / 2
            shape = pulse.pulse_points(0.0, 0.6, amplitude, width, 0.0, ramp)
            if pulse.pulse_area(shape, 0.6, dead, DT / 50) >= area:
                high = width
            else:
                low = width
        points.append((amplitude, high))
    return points


def test_fit_recovers_a_known_dead_time_and_area():
    boundaries = area_curve_points(120e-12, 60e-12)
    dead, area = pulse.fit_area(boundaries, 0.0, 0.6, 90e-12, DT / 50)
    assert dead == pytest.approx(120e-12, rel=0.03)
    assert area == pytest.approx(60e-12, rel=0.03)


def test_fit_without_room_for_a_dead_time_keeps_the_larger_area():
    dead, area = pulse.fit_area([(0.3, 300e-12), (0.12, 900e-12)], 0.0, 0.6, 90e-12, DT)
    wide = pulse.pulse_area(pulse.pulse_points(0.0, 0.6, 0.12, 900e-12, 0.0, 90e-12), 0.6, 0.0, DT)
    assert dead == 0.0 and area == pytest.approx(wide)


def test_fit_rejects_boundaries_in_the_wrong_order():
    with pytest.raises(ValueError, match="narrower"):
        pulse.fit_area([(0.12, 300e-12), (0.3, 900e-12)], 0.0, 0.6, 90e-12, DT)
    with pytest.raises(ValueError, match="narrower"):
        pulse.fit_area([(0.3, 900e-12), (0.12, 300e-12)], 0.0, 0.6, 90e-12, DT)


# width ladders

def test_boundary_is_the_narrowest_width_taken():
    widths = [100e-12, 150e-12, 225e-12, 340e-12]
    assert pulse.boundary_width(widths, [False, False, True, True]) == 225e-12
    assert pulse.boundary_width(widths, [False, True, True, True]) == 150e-12


def test_boundary_of_a_ladder_taken_nowhere_everywhere_or_out_of_order_fails():
    widths = [100e-12, 150e-12, 225e-12]
    with pytest.raises(ValueError, match="no pulse"):
        pulse.boundary_width(widths, [False, False, False])
    with pytest.raises(ValueError, match="every pulse"):
        pulse.boundary_width(widths, [True, True, True])
    with pytest.raises(ValueError, match="wider pulse was missed"):
        pulse.boundary_width(widths, [False, True, False])
    with pytest.raises(ValueError, match="ascend"):
        pulse.boundary_width(widths[::-1], [False, True, True])

"""Tests of threshold crossings and of eye width and height."""

import numpy as np
import pytest

from bench.measure import (MeasureError, crossings, eye_height, eye_width, mean_phase,
                           phase_offset, prbs7)

UI = 500e-12
STEP = 1e-12


def nrz(levels, boundaries, ramp, time_step=STEP):
    """Piecewise-linear NRZ with a ramp of `ramp` s centred on each bit boundary.

    `levels` gives the level of every bit and `boundaries` the time of the boundary
    before every bit but the first.
    """
    points_t = [0.0]
    points_v = [levels[0]]
    for k in range(1, len(levels)):
        if levels[k] != levels[k - 1]:
            points_t += [boundaries[k - 1] - ramp / 2, boundaries[k - 1] + ramp / 2]
            points_v += [levels[k - 1], levels[k]]
    end = boundaries[-1] + UI
    points_t.append(end)
    points_v.append(levels[-1])
    t = np.arange(0.0, end, time_step)
    return t, np.interp(t, points_t, points_v)


def jittered_prbs(boundary_phase, jitter, count=127, ramp=40e-12):
    """PRBS7 at 0 and 1.2 V with every edge moved by up to +-jitter UI.

    The first two and the last two edges take the two extremes, so the crossings of any
    long enough stretch span exactly 2 * jitter UI.
    """
    bits = prbs7(count + 1)
    rng = np.random.default_rng(7)
    offsets = rng.uniform(-jitter, jitter, count)
    edges = np.flatnonzero(bits[1:] != bits[:-1])
    offsets[edges[[0, -1]]] = jitter
    offsets[edges[[1, -2]]] = -jitter
    boundaries = (np.arange(1, count + 1) + boundary_phase + offsets) * UI
    return nrz(1.2 * bits, boundaries, ramp)


def circular_error(phase, expected):
    return abs(phase_offset(phase, expected, UI))


# crossings

def test_crossings_pick_the_right_edge():
    t = np.array([0.0, 1e-9, 2e-9, 3e-9])
    v = np.array([0.0, 1.0, 0.0, 0.0])

    np.testing.assert_allclose(crossings(t, v, 0.25, "rising"), [0.25e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v, 0.25, "falling"), [1.75e-9], rtol=1e-12)
    np.testing.assert_allclose(crossings(t, v, 0.25), [0.25e-9, 1.75e-9], rtol=1e-12)


def test_crossings_count_a_sample_on_threshold_once():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 1.0, 0.5, 0.0])
    np.testing.assert_allclose(crossings(t, v, 0.5), [1.0, 3.0])


def test_hysteresis_ignores_noise_on_threshold():
    boundaries = np.array([2e-9, 4e-9, 6e-9, 8e-9])
    t, v = nrz(np.array([0.0, 1.2, 0.0, 1.2, 0.0]), boundaries, 1e-9)
    v = v + 0.03 * np.sin(2 * np.pi * t / 23e-12 + 1.0)

    assert crossings(t, v, 0.6).size >= 12
    rising = crossings(t, v, 0.6, "rising", hysteresis=0.1)
    falling = crossings(t, v, 0.6, "falling", hysteresis=0.1)
    both = crossings(t, v, 0.6, "both", hysteresis=0.1)
    np.testing.assert_allclose(rising, boundaries[0::2], rtol=0, atol=26e-12)
    np.testing.assert_allclose(falling, boundaries[1::2], rtol=0, atol=26e-12)
    np.testing.assert_array_equal(both, np.sort(np.concatenate((rising, falling))))


def test_crossings_reject_bad_input():
    with pytest.raises(MeasureError):
        crossings([0.0, 2.0, 1.0], [0.0, 1.0, 0.0], 0.5)
    with pytest.raises(ValueError):
        crossings([0.0, 1.0], [0.0, 1.0], 0.5, "up")


# eye width

@pytest.mark.parametrize("boundary_phase, centre", [
    (0.0, 0.5),    # crossings straddle the UI boundary, eye inside
    (0.5, 0.0),    # eye straddles the boundary evenly
    (0.2, 0.7),    # eye wraps, most of it at the end of the UI
    (0.8, 0.3),    # eye wraps, most of it at the start of the UI
])
def test_jittered_eye_reads_known_width(boundary_phase, centre):
    t, v = jittered_prbs(boundary_phase, jitter=0.15)
    width, found = eye_width(t, v, UI, 0.6, 2 * UI, t[-1])

    assert width / UI == pytest.approx(0.7, abs=0.01)
    assert circular_error(found, centre * UI) < 0.01


def test_eye_width_of_differential_pair():
    t, single = jittered_prbs(0.3, jitter=0.1)
    vp = 0.6 + 0.25 * (single / 1.2 - 0.5)
    vn = 0.6 - 0.25 * (single / 1.2 - 0.5) + 0.02
    width, centre = eye_width(t, vp - vn, UI, 0.0, 2 * UI, t[-1])

    assert width / UI == pytest.approx(0.8 - 0.02 / 0.25 * 40e-12 / UI, abs=0.01)
    assert circular_error(centre, 0.8 * UI) < 0.02


@pytest.mark.parametrize("early, late", [(0.1, 0.45), (0.1, 0.75)])
def test_eye_width_takes_the_larger_gap(early, late):
    bits = prbs7(128)
    boundaries = []
    for k in range(1, bits.size):
        boundaries.append((k + (early if k % 2 else late - 1)) * UI)
    t, v = nrz(1.2 * bits, np.array(boundaries) + UI, 20e-12)
    width, centre = eye_width(t, v, UI, 0.6, 0.0, t[-1])

    gap = late - early
    assert width / UI == pytest.approx(max(gap, 1 - gap), abs=1e-6)
    expected = (early + late) / 2 if gap > 0.5 else (late + 1 + early) / 2
    assert circular_error(centre, expected * UI) < 1e-6


def test_eye_width_counts_only_the_window():
    t, v = jittered_prbs(0.0, jitter=0.15)
    glitch = (t > 30.45 * UI) & (t < 30.55 * UI)
    v = np.where(glitch, 0.6 - (v - 0.6), v)
    assert eye_width(t, v, UI, 0.6, 2 * UI, t[-1]).width / UI == pytest.approx(0.3, abs=0.01)
    assert eye_width(t, v, UI, 0.6, 32 * UI, t[-1]).width / UI == pytest.approx(0.7, abs=0.01)


def test_eye_width_without_two_crossings_fails():
    t = np.arange(0.0, 10e-9, 1e-11)
    with pytest.raises(MeasureError, match="0 crossings"):
        eye_width(t, np.full(t.size, 1.2), UI, 0.6, 0.0, t[-1])
    with pytest.raises(MeasureError, match="1 crossings"):
        eye_width(t, np.where(t > 5e-9, 1.2, 0.0), UI, 0.6, 0.0, t[-1])


# eye height

def levelled_nrz(worst_first):
    """NRZ whose highs and lows vary, with the worst of each first or last."""
    bits = prbs7(127)
    highs = np.flatnonzero(bits == 1)
    lows = np.flatnonzero(bits == 0)
    levels = np.where(bits == 1, 1.15, 0.05)
    levels[highs[1:-1]] += 0.03 * np.sin(highs[1:-1])
    levels[lows[1:-1]] += 0.03 * np.cos(lows[1:-1])
    worst_high, worst_low = (highs[0], lows[0]) if worst_first else (highs[-1], lows[-1])
    levels[worst_high] = 0.95
    levels[worst_low] = 0.25
    boundaries = np.arange(1, bits.size) * UI
    return nrz(levels, boundaries, 100e-12)


@pytest.mark.parametrize("worst_first", [True, False])
def test_eye_height_takes_worst_high_and_low(worst_first):
    t, v = levelled_nrz(worst_first)
    height, high_min, low_max = eye_height(t, v, UI, UI / 2, 0.6, 100e-12)

    assert high_min == pytest.approx(0.95, abs=1e-9)
    assert low_max == pytest.approx(0.25, abs=1e-9)
    assert height == pytest.approx(0.70, abs=1e-9)


@pytest.mark.parametrize("window, expected", [(0.0, 1.0), (300e-12, 1.0), (400e-12, 0.5)])
def test_eye_height_follows_the_window(window, expected):
    bits = prbs7(127)
    t, v = nrz(bits.astype(float), np.arange(1, bits.size) * UI, 200e-12)
    height, high_min, low_max = eye_height(t, v, UI, UI / 2, 0.5, window)

    assert height == pytest.approx(expected, abs=1e-6)
    assert high_min == pytest.approx(0.5 + expected / 2, abs=1e-6)
    assert low_max == pytest.approx(0.5 - expected / 2, abs=1e-6)


def test_eye_height_of_closed_eye_is_negative():
    bits = prbs7(127)
    t, v = nrz(bits.astype(float), np.arange(1, bits.size) * UI, 200e-12)
    height, high_min, low_max = eye_height(t, v, UI, 20e-12, 0.5, 100e-12, t_start=UI)

    assert high_min == pytest.approx(0.35, abs=1e-6)
    assert low_max == pytest.approx(0.65, abs=1e-6)
    assert height == pytest.approx(-0.3, abs=1e-6)


def test_eye_height_counts_only_the_range():
    t, v = levelled_nrz(worst_first=True)
    height, high_min, _ = eye_height(t, v, UI, UI / 2, 0.6, 100e-12, t_start=20 * UI)
    assert high_min > 1.1
    assert height > 0.8


def test_eye_height_on_one_side_fails():
    t = np.arange(0.0, 10e-9, 1e-11)
    with pytest.raises(MeasureError, match="not measurable"):
        eye_height(t, np.full(t.size, 1.2), UI, UI / 2, 0.6, 100e-12)
    with pytest.raises(MeasureError, match="not measurable"):
        eye_height(t, np.zeros(t.size), UI, UI / 2, 0.6, 100e-12)


# phases

@pytest.mark.parametrize("phase, centre, expected", [
    (0.45, 0.05, 0.4), (0.05, 0.45, -0.4),
    (0.95, 0.05, -0.1), (0.05, 0.95, 0.1),
    (0.75, 0.25, -0.5), (0.3, 0.3, 0.0),
])
def test_phase_offset_is_signed_and_wrapped(phase, centre, expected):
    assert phase_offset(phase * UI, centre * UI, UI) == pytest.approx(expected, abs=1e-12)


def test_phase_offset_stays_below_half():
    assert phase_offset(-1e-30, 0.0, UI) == 0.0
    assert -0.5 <= phase_offset(0.5 * UI - 1e-27, 0.0, UI) < 0.5


@pytest.mark.parametrize("phase", [0.02, 0.3, 0.98])
def test_mean_phase_of_clock_edges(phase):
    spread = np.array([-0.03, 0.01, 0.0, -0.01, 0.03])
    times = (np.arange(5) * 2 + 7 + phase + spread) * UI
    assert circular_error(mean_phase(times, UI), phase * UI) < 1e-6


def test_mean_phase_across_the_boundary():
    times = np.array([10.98, 12.02, 13.99, 15.01]) * UI
    assert circular_error(mean_phase(times, UI), 0.0) < 1e-6
    with pytest.raises(MeasureError):
        mean_phase([], UI)

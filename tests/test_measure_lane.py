import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasureError, first_bit_time, prbs7, transition_times  # noqa: E402

UI = 500e-12
STEP = 1e-12


def ramp_wave(edges, rise, fall, stop, vdd=1.2):
    """Trapezoid wave: rises at even edges over `rise`, falls at odd edges over `fall`."""
    t = np.arange(0, stop, STEP)
    v = np.zeros_like(t)
    level = 0.0
    for index, start in enumerate(edges):
        width = rise if index % 2 == 0 else fall
        target = vdd if index % 2 == 0 else 0.0
        inside = (t >= start) & (t < start + width)
        v[inside] = level + (target - level) * (t[inside] - start) / width
        v[t >= start + width] = target
        level = target
    return t, v


def nrz(bits, first, stop, vdd=1.2):
    t = np.arange(0, stop, STEP)
    index = np.floor((t - first) / UI).astype(int)
    inside = (index >= 0) & (index < len(bits))
    return t, np.where(inside, bits[np.clip(index, 0, len(bits) - 1)], 0) * vdd


@pytest.mark.parametrize("rise, fall", [(100e-12, 40e-12), (40e-12, 100e-12)])
def test_transition_times_rising_and_falling_apart(rise, fall):
    t, v = ramp_wave([1e-9, 2e-9, 3e-9, 4e-9], rise, fall, 6e-9)
    rising, falling = transition_times(t, v, 0.24, 0.96, UI)
    assert rising == pytest.approx([0.6 * rise] * 2, abs=2e-12)
    assert falling == pytest.approx([0.6 * fall] * 2, abs=2e-12)


def test_transition_times_drop_pairs_too_far_apart():
    t, v = ramp_wave([1e-9, 2e-9], 100e-12, 100e-12, 4e-9)
    rising, falling = transition_times(t, v, 0.24, 0.96, 30e-12)
    assert rising.size == 0 and falling.size == 0


def test_transition_times_need_ordered_levels():
    t, v = ramp_wave([1e-9, 2e-9], 100e-12, 100e-12, 4e-9)
    with pytest.raises(ValueError):
        transition_times(t, v, 0.96, 0.24, UI)


@pytest.mark.parametrize("t_start", [1e-9, 6e-9])
def test_first_bit_time_before_and_after_the_window(t_start):
    bits = prbs7(60, seed=0x55)
    first = 3.1e-9
    t, v = nrz(bits, first, 40e-9)
    time, errors = first_bit_time(t, v, 0.6, bits, t_start, UI, min_overlap=24)
    assert errors == 0
    assert time == pytest.approx(first, abs=3e-12)


def test_first_bit_time_one_ui_later():
    bits = prbs7(60, seed=0x55)
    t, v = nrz(bits, 3.1e-9 + UI, 40e-9)
    time, _ = first_bit_time(t, v, 0.6, bits, 1e-9, UI, min_overlap=24)
    assert time == pytest.approx(3.6e-9, abs=3e-12)


def test_first_bit_time_inverted_wave_shows_errors():
    bits = prbs7(60, seed=0x55)
    t, v = nrz(1 - bits, 3.1e-9, 40e-9)
    _, errors = first_bit_time(t, v, 0.6, bits, 1e-9, UI, min_overlap=40)
    assert errors > 10


def test_first_bit_time_flat_wave_fails():
    t = np.arange(0, 10e-9, STEP)
    with pytest.raises(MeasureError):
        first_bit_time(t, np.zeros_like(t), 0.6, prbs7(20), 1e-9, UI, min_overlap=10)

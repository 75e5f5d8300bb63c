"""Tests of supply energy per bit."""

from pathlib import Path

import numpy as np
import pytest

from bench.measure import MeasureError, energy_per_bit, read_wrdata, supply_energy

CASES = Path(__file__).parent / "cases"
T = np.linspace(0.0, 10e-9, 101)


def test_delivering_ngspice_source_reads_positive():
    current = np.full(T.size, -1e-3)
    result = energy_per_bit(T, {"vdd": (1.2, current)}, 0.0, 10e-9, 20, current_sign=-1)

    assert result.total == pytest.approx(0.6, rel=1e-9)
    assert result.supplies == {"vdd": pytest.approx(0.6, rel=1e-9)}


def test_current_sign_is_applied():
    current = np.full(T.size, 1e-3)
    assert supply_energy(T, 1.2, current, 0.0, 10e-9, current_sign=1) == pytest.approx(12e-12)
    assert supply_energy(T, 1.2, current, 0.0, 10e-9, current_sign=-1) == pytest.approx(-12e-12)
    with pytest.raises(ValueError):
        supply_energy(T, 1.2, current, 0.0, 10e-9, current_sign=0)


def test_interval_ends_between_samples():
    coarse = np.arange(11) * 1e-10
    current = np.full(coarse.size, -1e-3)
    joules = supply_energy(coarse, 1.2, current, 0.25e-9, 0.75e-9, current_sign=-1)
    assert joules == pytest.approx(1.2e-3 * 0.5e-9, rel=1e-9)


def test_pulsed_current_and_varying_voltage():
    t = np.arange(0.0, 5e-9 + 0.5e-12, 1e-12)
    phase = np.mod(t, 500e-12)
    pulses = -2e-3 * np.clip(1 - np.abs(phase - 250e-12) / 50e-12, 0, None)
    ramp = 1.0 + 0.2 * t / 5e-9
    result = energy_per_bit(t, {"vdd": (1.2, pulses), "vddr": (ramp, np.full(t.size, -0.5e-3))},
                            0.0, 5e-9, 10, current_sign=-1)

    # a 100 ps triangle of 2 mA at 1.2 V per bit, and 0.5 mA at a mean of 1.1 V
    assert result.supplies["vdd"] == pytest.approx(0.12, rel=1e-4)
    assert result.supplies["vddr"] == pytest.approx(1.1 * 0.5e-3 * 5e-9 / 10 * 1e12, rel=1e-9)
    assert result.total == pytest.approx(0.12 + 0.275, rel=1e-4)


def test_energy_from_wrdata_file():
    waves = read_wrdata(CASES / "measure_named_pairs.txt", ["i(vdd)"])
    result = energy_per_bit(waves.time, {"vdd": (1.2, waves.vector("i(vdd)"))},
                            0.0, 5e-10, 1, current_sign=-1)
    assert result.total == pytest.approx(0.6, rel=1e-6)


def test_bad_energy_inputs_fail():
    current = np.full(T.size, -1e-3)
    with pytest.raises(MeasureError, match="not inside the trace"):
        energy_per_bit(T, {"vdd": (1.2, current)}, 0.0, 11e-9, 20, current_sign=-1)
    with pytest.raises(MeasureError, match="not inside the trace"):
        energy_per_bit(T, {"vdd": (1.2, current)}, 5e-9, 4e-9, 20, current_sign=-1)
    with pytest.raises(MeasureError, match="bit count"):
        energy_per_bit(T, {"vdd": (1.2, current)}, 0.0, 10e-9, 0, current_sign=-1)
    with pytest.raises(MeasureError, match="'vddr'"):
        energy_per_bit(T, {"vdd": (1.2, current), "vddr": (1.0, current[:50])},
                       0.0, 10e-9, 20, current_sign=-1)
    with pytest.raises(MeasureError, match="NaN"):
        energy_per_bit(T, {"vdd": (1.2, np.where(T > 5e-9, np.nan, current))},
                       0.0, 10e-9, 20, current_sign=-1)
    with pytest.raises(MeasureError, match="no supplies"):
        energy_per_bit(T, {}, 0.0, 10e-9, 20, current_sign=-1)

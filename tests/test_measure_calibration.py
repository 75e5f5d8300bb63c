"""Tests of the calibration bench's measurements."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure.calibration import (Probe, Words, bracket_steps, code_bits, code_of_step,  # noqa: E402
                         count_words, filled_after, last_flip, opposite_bits, read_probes,
                         read_start, trip_step)
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).parent / "cases"
NS = 1e-9
VDD = 1.2


def probes(ones, zeros):
    return [Probe(step, 1.2, 0.97, 0.6) for step in ones] + [Probe(step, -1.2, 0.97, 0.6) for step in zeros]


def clock(t, period, first_rise, edge=40e-12):
    """Square wave of `period` whose first rising edge crosses mid-rail at first_rise, low before it."""
    phase = np.mod(t - first_rise + edge / 2, period)
    wave = np.clip(phase / edge, 0, 1) - np.clip((phase - period / 2) / edge, 0, 1)
    return np.where(t < first_rise - edge / 2, 0.0, VDD * wave)


# codes

@pytest.mark.parametrize("step, code", [(0, 32), (5, 37), (31, 63), (-1, 1), (-5, 5), (-31, 31)])
def test_code_of_step(step, code):
    assert code_of_step(step) == code


@pytest.mark.parametrize("step", [32, -32, 1.5])
def test_code_of_step_rejects_steps_outside_the_dac(step):
    with pytest.raises(MeasureError):
        code_of_step(step)


def test_code_bits_are_os5_first():
    assert code_bits(37) == [1, 0, 0, 1, 0, 1]
    assert code_bits(2) == [0, 0, 0, 0, 1, 0]
    with pytest.raises(MeasureError):
        code_bits(64)


# trip search

def test_read_probes_known_log():
    found = read_probes((CASES / "cal_trip_good.log").read_text())
    assert [probe.step for probe in found] == [0, -16, -8, -4, -2, -1]
    assert found[0] == Probe(0, -1.2, 0.97715, 0.599908)


@pytest.mark.parametrize("name", ["cal_trip_garbled.log", "cal_trip_nan.log", "cal_trip_none.log"])
def test_read_probes_rejects_bad_logs(name):
    with pytest.raises(MeasureError):
        read_probes((CASES / name).read_text())


def test_read_start_keeps_node_voltages_only():
    text = (CASES / "cal_trip_start.log").read_text()
    assert read_start(text, -2) == {"ctl_high": 1.2, "vddr": 0.975487, "xreg.pg": 0.66883086531,
                                    "xrxv.gin": 0.59611}
    assert trip_step(read_probes(text)) == 0


@pytest.mark.parametrize("name", ["cal_trip_start_wrong.log", "cal_trip_start_nan.log", "cal_trip_good.log"])
def test_read_start_rejects_bad_logs(name):
    with pytest.raises(MeasureError):
        read_start((CASES / name).read_text(), -2)


def test_trip_from_known_log():
    assert trip_step(read_probes((CASES / "cal_trip_good.log").read_text())) == 0


def test_trip_does_not_depend_on_probe_order():
    ones, zeros = [-31, -16, -8, -4, -3], [31, 0, -2]
    assert trip_step(probes(ones, zeros)) == -2
    assert trip_step(probes(ones, zeros)[::-1]) == -2
    assert trip_step(probes([-3, 5], [6, 9])) == 6


def test_trip_rejects_a_one_above_a_zero():
    with pytest.raises(MeasureError, match="reads one above"):
        trip_step(probes([-4, 2], [0, 5]))


def test_trip_rejects_unresolved_or_railed_searches():
    with pytest.raises(MeasureError, match="unresolved"):
        trip_step(probes([-4], [0]))
    with pytest.raises(MeasureError, match="above the DAC range"):
        trip_step(probes([0, 16, 31], []))
    with pytest.raises(MeasureError, match="below the DAC range"):
        trip_step(probes([], [-31, 0]))


def test_bracket_steps():
    assert bracket_steps(0) == (-2, 2)
    assert bracket_steps(-29) == (-31, -27)
    assert bracket_steps(29) == (27, 31)
    for trip in (-30, 30):
        with pytest.raises(MeasureError):
            bracket_steps(trip)


# words

def test_filled_after_counts_rising_edges():
    t = np.arange(0, 12 * NS, 5e-12)
    strobe = clock(t, 1 * NS, 3.2 * NS)
    assert filled_after(t, strobe, VDD, 5) == pytest.approx(7.2 * NS, abs=2e-12)
    assert filled_after(t, strobe, VDD, 1) == pytest.approx(3.2 * NS, abs=2e-12)
    with pytest.raises(MeasureError, match="rose 9 times"):
        filled_after(t, strobe, VDD, 10)


def test_count_words_known_pattern():
    t = np.arange(0, 30 * NS, 10e-12)
    clock4 = clock(t, 4 * NS, 2.5 * NS)
    # words load at 2.5, 6.5, ... 26.5 ns; q3 reads one from 10 ns, q0 from 20 ns, the rest stay low
    q3 = np.where(t > 10 * NS, VDD, 0.0)
    q0 = np.where(t > 20 * NS, VDD, 0.0)
    idle = np.zeros_like(t)
    outputs = [q3, idle, idle, q0, idle, idle, idle, idle]
    early = count_words(t, clock4, outputs, VDD, 0, 9 * NS, 1 * NS)
    assert early == Words(0, 16, 2)
    late = count_words(t, clock4, outputs, VDD, 20 * NS, 30 * NS, 1 * NS)
    assert late == Words(4, 16, 2)
    middle = count_words(t, clock4, outputs, VDD, 9 * NS, 19 * NS, 1 * NS)
    assert middle == Words(3, 24, 3)


def test_count_words_rejects_empty_or_garbled_input():
    t = np.arange(0, 10 * NS, 10e-12)
    clock4 = clock(t, 4 * NS, 2.5 * NS)
    outputs = [np.zeros_like(t)] * 8
    with pytest.raises(MeasureError):
        count_words(t, clock4, outputs, VDD, 5 * NS, 5 * NS, 1 * NS)
    with pytest.raises(MeasureError):
        count_words(t, np.zeros_like(t), outputs, VDD, 0, 10 * NS, 1 * NS)
    broken = list(outputs)
    broken[3] = np.full_like(t, np.nan)
    with pytest.raises(MeasureError):
        count_words(t, clock4, broken, VDD, 0, 10 * NS, 1 * NS)


def test_last_flip_after_the_step():
    t = np.arange(0, 10 * NS, 10e-12)
    decision = np.where(t < 6.005 * NS, 1.2, -1.2)
    decision[(t > 1 * NS) & (t < 2 * NS)] = -1.2
    assert last_flip(t, decision, 4 * NS) == pytest.approx(6.005 * NS, abs=1e-14)
    assert last_flip(t, -decision, 4 * NS) == pytest.approx(6.005 * NS, abs=1e-14)
    assert last_flip(t, decision, 7 * NS) is None
    assert last_flip(t, decision, 0) == pytest.approx(6.005 * NS, abs=1e-14)


def test_last_flip_rejects_garbled_traces():
    t = np.arange(0, 10 * NS, 10e-12)
    with pytest.raises(MeasureError):
        last_flip(t, np.full_like(t, np.nan), 0)
    with pytest.raises(MeasureError):
        last_flip(t, np.ones(5), 0)
    with pytest.raises(MeasureError):
        last_flip(t, np.ones_like(t), 11 * NS)


def test_opposite_bits():
    ones, zeros = Words(24, 24, 3), Words(0, 24, 3)
    assert opposite_bits(ones, zeros, 3) == 1
    assert opposite_bits(zeros, ones, 3) == 0
    assert opposite_bits(Words(23, 24, 3), zeros, 3) == 0
    assert opposite_bits(ones, Words(1, 24, 3), 3) == 0
    assert opposite_bits(Words(16, 16, 2), zeros, 3) == 0

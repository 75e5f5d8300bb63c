import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure import (Figures, MeasureError, arrival, boundary_crossings, decodable_eye,  # noqa: E402
                     designed_bits, prbs7, word_decision_edges)

UI = 500e-12
STEP = 1e-12
LAUNCH = 5e-9
SENT = np.tile(prbs7(127), 2)
FIRST = 10
COUNT = 127


def output(delay, bits=SENT, edge=40e-12, rise_shift=0.0, fall_shift=0.0):
    """Output of +-0.25 whose bit k starts at LAUNCH + delay + k UI, each change centred there."""
    t = np.arange(0.0, LAUNCH + delay + (len(bits) + 2) * UI, STEP)
    v = np.full_like(t, 0.25 if bits[0] else -0.25)
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            when = LAUNCH + delay + index * UI + (rise_shift if bits[index] else fall_shift)
            v += (0.5 if bits[index] else -0.5) * np.clip((t - when) / edge + 0.5, 0.0, 1.0)
    return t, v


def isolated(bits, first, count):
    found = []
    for k in range(first + 2, first + count - 2):
        if bits[k - 1] == bits[k + 1] != bits[k] and (not found or k - found[-1] >= 3):
            found.append(k)
    return found


# arrival at the output

@pytest.mark.parametrize("delay", [820e-12, 1320e-12, 130e-12])
def test_arrival_finds_whole_and_part_ui(delay):
    t, v = output(delay)
    found = arrival(t, v, SENT, LAUNCH, UI, FIRST, COUNT, 4e-9)
    assert found.delay == pytest.approx(delay, abs=0.5e-12)
    assert (found.errors, found.compared) == (0, COUNT)


def test_arrival_takes_the_mean_of_skewed_edges():
    t, v = output(820e-12, rise_shift=-20e-12, fall_shift=30e-12)
    assert arrival(t, v, SENT, LAUNCH, UI, FIRST, COUNT, 4e-9).delay == pytest.approx(825e-12, abs=1e-12)


def test_arrival_survives_a_few_lost_bits():
    bits = SENT.copy()
    for index in isolated(SENT, FIRST, COUNT)[:4]:
        bits[index] = bits[index - 1]
    t, v = output(820e-12, bits=bits)
    found = arrival(t, v, SENT, LAUNCH, UI, FIRST, COUNT, 4e-9)
    assert found.delay == pytest.approx(820e-12, abs=2e-12)
    assert found.errors == 4


def test_arrival_of_an_inverted_or_dead_output_fails():
    t, v = output(820e-12)
    with pytest.raises(MeasureError, match="no delay"):
        arrival(t, -v, SENT, LAUNCH, UI, FIRST, COUNT, 4e-9)
    with pytest.raises(MeasureError, match="crosses zero 0 times"):
        arrival(t, np.full_like(v, -0.25), SENT, LAUNCH, UI, FIRST, COUNT, 4e-9)


def test_arrival_past_the_search_fails():
    t, v = output(1820e-12)
    with pytest.raises(MeasureError, match="no delay up to 1000 ps"):
        arrival(t, v, SENT, LAUNCH, UI, FIRST, COUNT, 1e-9)


def test_arrival_of_a_garbled_output_fails():
    t, v = output(820e-12)
    v[len(v) // 2] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        arrival(t, v, SENT, LAUNCH, UI, FIRST, COUNT, 4e-9)
    with pytest.raises(MeasureError, match="do not lie inside"):
        arrival(t, v, SENT, LAUNCH, UI, 0, COUNT, 4e-9)


# designed bits of the decision instants

def test_designed_bits_from_the_decision_instants():
    instants = LAUNCH + 820e-12 + (np.arange(40, 60) + 0.6) * UI
    np.testing.assert_array_equal(designed_bits(instants, LAUNCH, 820e-12, UI), np.arange(40, 60))
    later = designed_bits(instants + 0.5 * UI, LAUNCH, 820e-12, UI)
    np.testing.assert_array_equal(later, np.arange(41, 61))
    np.testing.assert_array_equal(designed_bits(instants, LAUNCH, 820e-12 + UI, UI), np.arange(39, 59))


def test_designed_bits_must_be_neighbours():
    instants = LAUNCH + (np.arange(40, 60) + 0.5) * UI
    with pytest.raises(MeasureError, match="not in neighbouring"):
        designed_bits(np.delete(instants, 7), LAUNCH, 0.0, UI)
    with pytest.raises(MeasureError, match="not in neighbouring"):
        designed_bits(instants[::-1], LAUNCH, 0.0, UI)
    with pytest.raises(MeasureError, match="non-empty"):
        designed_bits([LAUNCH, np.nan], LAUNCH, 0.0, UI)


# sampler edges behind each word

def test_word_edges_follow_the_deserialiser_order():
    even = np.arange(20) * 1e-9
    odd = even + 0.5e-9
    rows = word_decision_edges(even, odd, [10.7e-9, 14.7e-9, 2.7e-9])
    expected = np.array([6, 6.5, 7, 7.5, 8, 8.5, 9, 9.5]) * 1e-9
    np.testing.assert_allclose(rows[0], expected)
    np.testing.assert_allclose(rows[1], expected + 4e-9)
    assert np.all(np.isnan(rows[2]))


def test_word_edges_take_the_even_edge_before_the_load():
    even = np.arange(20) * 1e-9
    odd = even + 0.5e-9
    just_after = word_decision_edges(even, odd, [10.01e-9])[0]
    just_before = word_decision_edges(even, odd, [9.99e-9])[0]
    np.testing.assert_allclose(just_after - just_before, 1e-9)


def test_word_edges_held_past_a_close_even_edge():
    even = np.arange(20) * 1e-9
    odd = even + 0.5e-9
    plain = word_decision_edges(even, odd, [10.1e-9])[0]
    held = word_decision_edges(even, odd, [10.1e-9], hold=0.2e-9)[0]
    np.testing.assert_allclose(plain - held, 1e-9)
    far = word_decision_edges(even, odd, [10.7e-9], hold=0.2e-9)[0]
    np.testing.assert_allclose(far, word_decision_edges(even, odd, [10.7e-9])[0])


def test_word_edges_need_one_odd_edge_a_period():
    even = np.arange(20) * 1e-9
    odd = np.delete(even + 0.5e-9, 8)
    with pytest.raises(MeasureError, match="0 odd sampler edges"):
        word_decision_edges(even, odd, [10.7e-9])
    with pytest.raises(MeasureError, match="2 odd sampler edges"):
        word_decision_edges(even, np.sort(np.append(even + 0.5e-9, 8.7e-9)), [10.7e-9])


# crossings at each boundary

def test_crossings_match_a_clean_output():
    t, v = output(820e-12, rise_shift=-100e-12, fall_shift=100e-12)
    found = boundary_crossings(t, v, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI)
    expected = SENT[FIRST + 1:FIRST + COUNT] != SENT[FIRST:FIRST + COUNT - 1]
    np.testing.assert_array_equal(found.transitions, expected)
    np.testing.assert_array_equal(found.crossings, expected)
    assert found.faults == 0
    assert found.crossings.size == COUNT - 1


def test_dropped_bits_lose_two_crossings_each():
    bits = SENT.copy()
    lost = isolated(SENT, FIRST, COUNT)[:3]
    for index in lost:
        bits[index] = bits[index - 1]
    t, v = output(820e-12, bits=bits)
    found = boundary_crossings(t, v, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI)
    assert found.transitions.sum() - found.crossings.sum() == 6
    assert found.faults == 6
    missing = np.flatnonzero(found.crossings != found.transitions) + FIRST + 1
    np.testing.assert_array_equal(missing, sorted(lost + [index + 1 for index in lost]))


def test_a_glitch_is_an_extra_crossing():
    t, v = output(820e-12)
    quiet = next(k for k in range(FIRST + 2, FIRST + COUNT) if SENT[k] == SENT[k - 1] == SENT[k + 1])
    middle = LAUNCH + 820e-12 + quiet * UI
    v[np.abs(t - middle) < 30e-12] *= -1
    found = boundary_crossings(t, v, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI)
    assert found.crossings.sum() == found.transitions.sum() + 2
    assert found.faults == 1


def test_a_late_edge_moves_its_crossing_to_the_next_boundary():
    late = next(k for k in range(FIRST + 2, FIRST + COUNT - 2)
                if SENT[k] != SENT[k - 1] and SENT[k] == SENT[k + 1])
    t2, v2 = output(820e-12)
    when = LAUNCH + 820e-12 + late * UI
    level = 0.25 if SENT[late] else -0.25
    v2[(t2 > when - 20e-12) & (t2 < when + 0.7 * UI)] = -level
    found = boundary_crossings(t2, v2, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI)
    assert found.crossings.sum() == found.transitions.sum()
    assert found.faults == 2


# decodable eye

def test_decodable_eye_of_a_clean_output():
    t, v = output(820e-12, rise_shift=-20e-12, fall_shift=20e-12)
    eye = decodable_eye(t, v, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI, STEP)
    assert eye.width == pytest.approx(UI - 40e-12, abs=2e-12)
    assert eye.centre == pytest.approx(np.mod(LAUNCH + 820e-12 + UI / 2, UI), abs=2e-12)


def test_decodable_eye_shuts_on_one_lost_bit():
    bits = SENT.copy()
    bits[isolated(SENT, FIRST, COUNT)[0]] ^= 1
    t, v = output(820e-12, bits=bits)
    assert decodable_eye(t, v, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI, STEP).width == 0


def test_decodable_eye_narrows_with_a_late_edge():
    t, v = output(820e-12)
    late = next(k for k in range(FIRST + 2, FIRST + COUNT - 2) if SENT[k] != SENT[k - 1])
    when = LAUNCH + 820e-12 + late * UI
    level = 0.25 if SENT[late] else -0.25
    v[(t > when) & (t < when + 200e-12)] = -level
    eye = decodable_eye(t, v, SENT, FIRST, COUNT, LAUNCH, 820e-12, UI, STEP)
    assert eye.width == pytest.approx(UI - 200e-12, abs=2e-12)


# figures measured on their own

def test_a_failed_group_keeps_its_reason_and_the_rest():
    figures = Figures()
    with figures.group("first"):
        figures["first"] = 1.5
    with figures.group("second", "third"):
        figures["second"] = 2.0
        raise MeasureError("no edge")
    with figures.group("fourth"):
        figures["fourth"] = 4
    assert dict(figures) == {"first": 1.5, "second": 2.0, "fourth": 4}
    assert figures.failures == {"third": "no edge"}
    with pytest.raises(MeasureError, match="third was not measured: no edge"):
        figures["third"]


def test_a_figure_that_is_not_a_number_fails():
    figures = Figures()
    with figures.group("ratio"):
        figures["ratio"] = float("nan")
    assert "ratio" not in figures
    assert "nan" in figures.failures["ratio"]


def test_a_fault_in_the_code_is_not_a_failed_measure():
    figures = Figures()
    with pytest.raises(KeyError):
        with figures.group("value"):
            {}["absent"]

"""Tests of the receiver bench's DC program."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from char_program import (LOGIC_SHARES, MARGIN, PAD_STEP, ReceiverProgram, State,  # noqa: E402
                          estimate, predicted)
from measure import MeasureError  # noqa: E402

CODES = tuple(range(31, -1, -1)) + tuple(range(32, 64))
REFERENCES = (("reference_high", 0.61), ("reference_low", 0.59))


def built():
    program = ReceiverProgram(State(pad=0.0))
    program.build_codes(CODES, (63, 31), 4e-3, 4e-3, (20e-3, 10e-3), REFERENCES, 4e-3)
    return program


def test_every_code_is_parked_twice_on_the_high_side():
    program = built()
    assert sorted(program.code_steps) == list(range(64))
    for code, steps in program.code_steps.items():
        rows = [program.rows[step] for step in steps]
        assert all(row.code == code for row in rows)
        assert [row.pad - predicted(code) for row in rows] == pytest.approx([20e-3, 10e-3])


def test_only_sweeps_cross_the_expected_threshold():
    program = built()
    inside = set()
    for first, last in program.segments.values():
        inside |= set(range(first + 1, last + 1))
    for step in range(1, len(program.rows)):
        before = program.rows[step - 1].pad - estimate(program.rows[step - 1])
        after = program.rows[step].pad - estimate(program.rows[step])
        if step not in inside:
            assert (before > 0) == (after > 0), f"step {step} crosses outside a sweep"


def test_sweeps_cross_once_in_fine_steps_in_alternate_directions():
    program = built()
    directions = []
    for name, (first, last) in program.segments.items():
        rows = program.rows[first:last + 1]
        pads = np.array([row.pad for row in rows])
        assert np.allclose(np.abs(np.diff(pads)), PAD_STEP)
        assert len({row.code for row in rows}) == 1
        margins = pads - np.array([estimate(row) for row in rows])
        assert np.count_nonzero(np.diff(margins > 0)) == 1, name
        directions.append(np.sign(pads[-1] - pads[0]))
    assert all(a == -b for a, b in zip(directions, directions[1:]))


def test_segment_orders_by_rising_pad():
    program = built()
    table, index = program.expanded(1.2)
    for name in program.segments:
        (ordered,) = program.segment(name, index, table[:, 6])
        assert np.all(np.diff(ordered) > 0)


def test_reference_sweeps_run_at_mid_code_with_vref_moved():
    program = built()
    for name, reference in REFERENCES:
        first, last = program.segments[name]
        assert all(row.code == 32 and row.vref == reference for row in program.rows[first:last + 1])


def test_expanded_spreads_each_bit_flip_and_maps_every_row():
    program = ReceiverProgram(State(code=32, pad=0.7))
    program.move(code=33)
    program.move(pad=0.71)
    table, index = program.expanded(1.2, shares=(0.25, 0.5, 0.75, 1.0))
    assert list(index) == [0, 4, 5]
    np.testing.assert_allclose(table[:5, 5], [0.0, 0.3, 0.6, 0.9, 1.2])
    np.testing.assert_allclose(table[5, 6], 0.71)


def test_logic_shares_are_fine_where_the_inverters_switch():
    shares = np.array(LOGIC_SHARES)
    assert shares[-1] == 1.0 and np.all(np.diff(shares) > 0)
    middle = (shares > 0.35) & (shares < 0.65)
    assert np.all(np.diff(shares[middle]) <= 0.02 + 1e-9)


def test_move_to_the_wrong_side_fails():
    program = ReceiverProgram(State(pad=0.59))
    with pytest.raises(MeasureError, match="other side"):
        program.move(pad=0.61)


def test_moves_keep_their_margin():
    program = ReceiverProgram(State(code=31, pad=0.54))
    program.move(code=32, pad=0.62, vref=0.61)
    margins = [row.pad - estimate(row) for row in program.rows]
    assert min(margins) >= min(MARGIN, margins[0], margins[-1]) - 1e-12
    assert program.rows[-1] == State(code=32, pad=0.62, vref=0.61)


def test_expanded_gives_bit_voltages():
    program = ReceiverProgram(State(code=0b100101, pad=0.7))
    table, index = program.expanded(1.2)
    np.testing.assert_allclose(table[0], [1.2, 0, 0, 1.2, 0, 1.2, 0.7, 0.6])

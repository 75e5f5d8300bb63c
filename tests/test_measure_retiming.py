import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure import MeasureError  # noqa: E402
from measure.retiming import load_margins, load_shift_gap, setup_margins, worst_margin  # noqa: E402

PS = 1e-12
NS = 1e-9

# clke rises every ns from 1 ns, clko half a period later and falls as clke rises
CLKE = np.arange(1, 11) * NS
CLKO_RISE = CLKE + 0.5 * NS
CLKO_FALL = CLKE + NS


def test_odd_bit_against_its_closing_edge():
    data = CLKO_RISE[2:5] + np.array([300, 420, 380]) * PS
    margins = setup_margins(CLKO_RISE, CLKO_FALL, data, 0.25 * NS)
    np.testing.assert_allclose(margins, np.array([200, 80, 120]) * PS, atol=1e-15)


def test_capture_edge_with_the_launch_is_skipped():
    # clko falls 2 ps after clke rises; the even bit is captured a whole period later
    data = CLKE[1:3] + 250 * PS
    margins = setup_margins(CLKE, CLKE + 2 * PS, data, 0.25 * NS)
    np.testing.assert_allclose(margins, np.array([752, 752]) * PS, atol=1e-15)


def test_late_data_is_negative_and_not_paired_with_the_next_edge():
    shift = CLKO_RISE + 650 * PS
    margins = setup_margins(CLKO_RISE, shift, CLKO_RISE[3:4] + 700 * PS, 0.25 * NS)
    np.testing.assert_allclose(margins, [-50 * PS], atol=1e-15)


def test_worst_margin_either_order():
    early = {"even": np.array([500, 300]) * PS, "odd": np.array([200, 250]) * PS}
    assert worst_margin(early) == ("odd", pytest.approx(200 * PS))
    late = {"even": np.array([150, 300]) * PS, "odd": np.array([250, 200]) * PS}
    assert worst_margin(late) == ("even", pytest.approx(150 * PS))
    negative = {"even": np.array([-20, 300]) * PS, "odd": np.array([10]) * PS}
    assert worst_margin(negative) == ("even", pytest.approx(-20 * PS))


def test_load_shift_gap_either_side():
    shifts = CLKE + 200 * PS
    before = CLKE[3:5] + 200 * PS - np.array([120, 90]) * PS
    assert load_shift_gap(shifts, before) == pytest.approx(90 * PS)
    after = CLKE[3:5] + 200 * PS + np.array([20, 35]) * PS
    assert load_shift_gap(shifts, after) == pytest.approx(20 * PS)
    with pytest.raises(MeasureError, match="no load edge"):
        load_shift_gap(shifts, [])


def test_load_margins_either_order():
    outputs = np.concatenate([CLKE + 150 * PS, CLKE[2:5] + 160 * PS])
    setup, hold = load_margins(CLKE[3:5] + np.array([100, 130]) * PS, outputs)
    assert setup == pytest.approx(940 * PS)
    assert hold == pytest.approx(20 * PS)
    setup, hold = load_margins(CLKE[3:5] + np.array([200, 170]) * PS, outputs)
    assert setup == pytest.approx(10 * PS)
    assert hold == pytest.approx(950 * PS)
    with pytest.raises(MeasureError, match="before every"):
        load_margins([0.5 * NS], outputs)
    with pytest.raises(MeasureError, match="after every"):
        load_margins([20 * NS], outputs)


def test_garbled_edges_fail():
    data = CLKO_RISE[2:4] + 300 * PS
    with pytest.raises(MeasureError, match="no launch edge"):
        setup_margins([], CLKO_FALL, data, 0.25 * NS)
    with pytest.raises(MeasureError, match="time order"):
        setup_margins(CLKO_RISE, CLKO_FALL[::-1], data, 0.25 * NS)
    with pytest.raises(MeasureError, match="NaN"):
        setup_margins(CLKO_RISE, CLKO_FALL, np.array([np.nan]), 0.25 * NS)
    with pytest.raises(MeasureError, match="before every launch edge"):
        setup_margins(CLKO_RISE, CLKO_FALL, np.array([0.5 * NS]), 0.25 * NS)
    with pytest.raises(MeasureError, match="no capture edge"):
        setup_margins(CLKO_RISE, CLKO_FALL[:-1], np.array([CLKO_RISE[-1] + 300 * PS]), 0.25 * NS)
    with pytest.raises(ValueError, match="guard"):
        setup_margins(CLKO_RISE, CLKO_FALL, data, 0.0)
    with pytest.raises(MeasureError, match="no margins"):
        worst_margin({})
    with pytest.raises(MeasureError, match="odd: no data edge"):
        worst_margin({"even": np.array([1e-10]), "odd": np.array([])})

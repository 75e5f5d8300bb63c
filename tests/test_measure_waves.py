"""Tests of the wrdata reader."""

from pathlib import Path

import numpy as np
import pytest

from bench.measure import MeasureError, checked_trace, read_wrdata

CASES = Path(__file__).parent / "cases"
NAMES = ["v(a)", "v(b)", "i(vdd)"]
TIME = np.arange(6) * 1e-10
V_A = 1.2 * TIME / 5e-10
V_B = np.array([1.2, 1.1, 0.9, 0.5, 0.2, 0.1])


@pytest.mark.parametrize("case", ["measure_named_pairs.txt", "measure_named_single.txt",
                                  "measure_plain_pairs.txt", "measure_plain_single.txt"])
def test_every_layout_reads_the_same(case):
    waves = read_wrdata(CASES / case, NAMES)

    assert list(waves.vectors) == NAMES
    np.testing.assert_allclose(waves.time, TIME, rtol=0, atol=1e-20)
    np.testing.assert_allclose(waves.vector("v(a)"), V_A, rtol=1e-8)
    np.testing.assert_allclose(waves.vector("v(b)"), V_B, rtol=1e-8)
    np.testing.assert_allclose(waves.vector("i(vdd)"), -1e-3, rtol=1e-8)


def test_header_gives_names_without_caller():
    time, vectors = read_wrdata(CASES / "measure_named_single.txt")
    assert list(vectors) == NAMES
    assert time.size == 6


def test_names_match_in_any_case():
    waves = read_wrdata(CASES / "measure_named_pairs.txt", ["V(B)"])
    assert waves.vector("I(VDD)")[0] == pytest.approx(-1e-3)


def test_plain_names_follow_written_order():
    waves = read_wrdata(CASES / "measure_plain_pairs.txt", ["v(b)", "v(a)", "i(vdd)"])
    np.testing.assert_allclose(waves.vector("v(b)"), V_A, rtol=1e-8)


def test_absent_vector_fails():
    with pytest.raises(MeasureError, match="v\\(rxp\\)"):
        read_wrdata(CASES / "measure_named_pairs.txt", ["v(a)", "v(rxp)"])
    waves = read_wrdata(CASES / "measure_named_pairs.txt")
    with pytest.raises(MeasureError, match="absent"):
        waves.vector("v(rxn)")


def test_plain_file_needs_names_that_fit():
    with pytest.raises(MeasureError, match="names must be given"):
        read_wrdata(CASES / "measure_plain_pairs.txt")
    with pytest.raises(MeasureError, match="columns fit neither"):
        read_wrdata(CASES / "measure_plain_pairs.txt", ["v(a)", "v(b)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(MeasureError, match="no such file"):
        read_wrdata(tmp_path / "absent.txt", NAMES)


@pytest.mark.parametrize("case, message", [
    ("measure_empty.txt", "empty"),
    ("measure_header_only.txt", "no data"),
    ("measure_garbled.txt", "line 4: non-numeric token '5.0000000Oe-01'"),
    ("measure_ragged.txt", "line 6 has 3 columns"),
    ("measure_time_backwards.txt", "not increasing at point 3"),
    ("measure_time_repeated.txt", "not increasing at point 3"),
    ("measure_nan.txt", "line 5 holds NaN"),
    ("measure_time_mismatch.txt", "time column of 'i\\(vdd\\)' differs"),
])
def test_bad_file_fails(case, message):
    with pytest.raises(MeasureError, match=message):
        read_wrdata(CASES / case, NAMES)


def test_blank_line_inside_data_fails(tmp_path):
    lines = (CASES / "measure_plain_single.txt").read_text().splitlines()
    path = tmp_path / "split.txt"
    path.write_text("\n".join(lines[:3] + [""] + lines[3:]) + "\n")
    with pytest.raises(MeasureError, match="blank line"):
        read_wrdata(path, NAMES)


def test_checked_trace_rejects_bad_arrays():
    with pytest.raises(MeasureError, match="2 points against 3"):
        checked_trace([0, 1, 2], [0, 1])
    with pytest.raises(MeasureError, match="not increasing"):
        checked_trace([0, 2, 1], [0, 1, 2])
    with pytest.raises(MeasureError, match="NaN"):
        checked_trace([0, 1, 2], [0, np.nan, 2])
    with pytest.raises(MeasureError, match="two time points"):
        checked_trace([0], [0])

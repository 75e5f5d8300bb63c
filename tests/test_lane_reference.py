import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import lane_deck  # noqa: E402
import lane_reference  # noqa: E402
from measure import MeasureError  # noqa: E402
from measure.timing import edges_between, paired_shift  # noqa: E402

CASES = ROOT / "tests" / "cases"
GOOD = CASES / "lane_run_good"
PS = 1e-12


def clock_wave(edges, rise=40e-12, stop=8e-9, vdd=1.2, step=1e-12):
    """Square clock rising over rise from each edge and falling 500 ps later."""
    t = np.arange(0, stop, step)
    v = np.zeros_like(t)
    for edge in edges:
        v += np.clip((t - edge) / rise, 0, 1) - np.clip((t - edge - 500e-12) / rise, 0, 1)
    return t, v * vdd


# paired edges

def test_shift_known_answer():
    reference = np.array([1e-9, 2e-9, 3e-9])
    shift = paired_shift(reference + np.array([5, 7, 3]) * PS, reference, 100 * PS)
    assert shift.count == 3
    assert shift.mean == pytest.approx(5 * PS)
    assert shift.earliest == pytest.approx(3 * PS)
    assert shift.latest == pytest.approx(7 * PS)


def test_shift_sign_follows_the_order():
    early = np.array([1e-9, 2e-9]) - 12 * PS
    late = np.array([1e-9, 2e-9])
    assert paired_shift(early, late, 100 * PS).mean == pytest.approx(-12 * PS)
    assert paired_shift(late, early, 100 * PS).mean == pytest.approx(12 * PS)


def test_shift_unequal_values_in_both_orders():
    reference = np.array([1e-9, 2e-9])
    for shifts in ((-4, 9), (9, -4)):
        shift = paired_shift(reference + np.array(shifts) * PS, reference, 100 * PS)
        assert shift.earliest == pytest.approx(-4 * PS)
        assert shift.latest == pytest.approx(9 * PS)


def test_lost_edge_fails():
    with pytest.raises(MeasureError, match="edges against"):
        paired_shift(np.array([1e-9, 3e-9]), np.array([1e-9, 2e-9, 3e-9]), 100 * PS)


def test_pair_too_far_apart_fails():
    with pytest.raises(MeasureError, match="from its partner"):
        paired_shift(np.array([1e-9, 2.2e-9]), np.array([1e-9, 2e-9]), 100 * PS)


@pytest.mark.parametrize("times, reference", [([], []), ([2e-9, 1e-9], [1e-9, 2e-9])])
def test_empty_or_unordered_edges_fail(times, reference):
    with pytest.raises(MeasureError):
        paired_shift(np.array(times), np.array(reference), 100 * PS)


def test_edges_between_known_clock():
    t, v = clock_wave([1e-9, 2e-9, 3e-9, 4e-9])
    rising = edges_between(t, v, 0.6, "rising", 0.12, 1.5e-9, 3.5e-9)
    assert rising == pytest.approx([2.02e-9, 3.02e-9], abs=0.1 * PS)
    falling = edges_between(t, v, 0.6, "falling", 0.12, 1.5e-9, 3.6e-9)
    assert falling == pytest.approx([1.52e-9, 2.52e-9, 3.52e-9], abs=0.1 * PS)


def test_edges_between_empty_window_fails():
    t, v = clock_wave([1e-9])
    with pytest.raises(MeasureError):
        edges_between(t, v, 0.6, "rising", 0.12, 2e-9, 2e-9)


# lane run folder

def test_lane_run_known_answer():
    run = lane_reference.lane_run(GOOD)
    assert run.vdd == pytest.approx(1.2)
    assert run.stop == pytest.approx(82e-9)
    assert run.launch0 == pytest.approx(9e-9)
    assert run.decision == pytest.approx(41 * PS)


@pytest.mark.parametrize("name", ["lane_stimulus.inc", "lane_start.inc", "model_params.txt"])
def test_lane_run_missing_file_fails(tmp_path, name):
    folder = tmp_path / "run"
    shutil.copytree(GOOD, folder)
    (folder / name).unlink()
    with pytest.raises(MeasureError, match=name):
        lane_reference.lane_run(folder)


def test_lane_run_garbled_stop_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(GOOD, folder)
    (folder / "lane_stimulus.inc").write_text(".csparam lane_stop=eighty\n")
    with pytest.raises(MeasureError, match="lane_stop"):
        lane_reference.lane_run(folder)


def test_lane_run_without_decision_fails(tmp_path):
    folder = tmp_path / "run"
    shutil.copytree(GOOD, folder)
    text = (folder / "model_params.txt").read_text()
    (folder / "model_params.txt").write_text(
        "\n".join(line for line in text.splitlines() if not line.startswith("sampler_decision")) + "\n")
    with pytest.raises(MeasureError):
        lane_reference.lane_run(folder)


# comparison

def timing(sampling_even, sampling_odd, shift, lag=3):
    edges = np.array([10e-9, 11e-9, 12e-9]) + shift
    data = np.array([10.2e-9, 10.7e-9]) + shift / 10
    return lane_reference.Timing(sampling_even, sampling_odd, edges, edges + 0.5e-9, data, lag)


def printed(capsys):
    lines = capsys.readouterr().out.splitlines()
    return {name: float(value) for name, value in (line.split(" = ") for line in lines)}


def test_compare_known_answer(capsys):
    lane_reference.compare("lane", timing(30 * PS, -20 * PS, 12 * PS), timing(18 * PS, -26 * PS, 0.0))
    figures = printed(capsys)
    assert figures["sampling_even_shift_ps"] == pytest.approx(12)
    assert figures["sampling_odd_shift_ps"] == pytest.approx(6)
    assert figures["clke_shift_ps"] == pytest.approx(12)
    assert figures["clko_shift_latest_ps"] == pytest.approx(12)
    assert figures["data_shift_ps"] == pytest.approx(1.2)
    assert figures["lane_clke_first_ns"] == pytest.approx(10.012)
    assert figures["reference_clko_first_ns"] == pytest.approx(10.5)
    assert figures["clke_edges"] == 3


def test_compare_other_order(capsys):
    lane_reference.compare("lane", timing(18 * PS, -26 * PS, 0.0), timing(30 * PS, -20 * PS, 12 * PS))
    figures = printed(capsys)
    assert figures["sampling_even_shift_ps"] == pytest.approx(-12)
    assert figures["clko_shift_ps"] == pytest.approx(-12)


def test_compare_different_bits_fails():
    with pytest.raises(MeasureError, match="lag"):
        lane_reference.compare("lane", timing(0.0, 0.0, 0.0, lag=2), timing(0.0, 0.0, 0.0, lag=3))


# numerics include

def test_numerics_include():
    lines = lane_deck.numerics_include(lane_deck.Numerics(trtol=1, max_step=5e-12))
    assert ".options trtol=1 method=trap" in lines
    assert ".csparam lane_step=5.0000e-12" in lines


@pytest.mark.parametrize("numerics", [lane_deck.Numerics(0, 5e-12), lane_deck.Numerics(1, -5e-12),
                                      lane_deck.Numerics(1, 5e-12, "euler")])
def test_numerics_include_rejects_bad_setting(numerics):
    with pytest.raises(ValueError):
        lane_deck.numerics_include(numerics)


def test_seconds():
    assert lane_reference.seconds("2.5p") == pytest.approx(2.5e-12)
    assert lane_reference.seconds("1e-11") == pytest.approx(1e-11)
    with pytest.raises(Exception):
        lane_reference.seconds("ten")

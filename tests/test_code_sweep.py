import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import code_sweep  # noqa: E402
from measure import Figures  # noqa: E402


def test_codes_around_the_chosen_one():
    assert code_sweep.sweep_codes(60) == {-8: 52, 8: 68, -4: 56, 4: 64}
    assert code_sweep.sweep_codes(60, steps=(0,)) == {0: 60}


@pytest.mark.parametrize("chosen", [7, 120])
def test_codes_outside_the_delay_line_fail(chosen):
    with pytest.raises(ValueError, match="outside the delay line"):
        code_sweep.sweep_codes(chosen)


def test_codes_at_the_line_ends_are_kept():
    assert code_sweep.sweep_codes(8)[-8] == 0
    assert code_sweep.sweep_codes(119)[8] == 127


@pytest.mark.parametrize("step, label", [(0, "chosen"), (-8, "minus8"), (4, "plus4")])
def test_step_labels(step, label):
    assert code_sweep.step_label(step) == label


def test_table_lists_codes_in_order_with_failures():
    figures = {"prbs_errors": 3, "bits_compared": 127, "eye_width_ui": 0.8123,
               "sampling_even_ui": -0.1234, "sampling_odd_ui": 0.0456, "deck_cpu_s": 1234.4}
    results = {4: (figures, None), -4: (None, "lane.sp failed (exit 1)")}
    rows = code_sweep.table_rows(results, {4: 64, -4: 56})
    assert rows[1].split()[:3] == ["-4", "56", "failed:"]
    assert rows[2].split() == ["+4", "64", "3", "127", "0.812", "-0.123", "+0.046", "1234"]


def test_a_lane_with_an_unmeasured_figure_is_a_failed_row(monkeypatch, tmp_path):
    figures = Figures()
    figures["prbs_errors"] = 18
    figures.fail("sampling_even_ui", "no phase decides every compared bit")
    monkeypatch.setattr(code_sweep.lane, "run_lane", lambda *args: figures)

    class Corner:
        folder = tmp_path

    result, failure = code_sweep.run_code(Corner(), 60, None, 40e-12, None, None)
    assert result is None
    assert failure == "figures not measured: sampling_even_ui (no phase decides every compared bit)"

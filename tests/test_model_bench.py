import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402
import model_bench  # noqa: E402
from model_bench import ModelBenchError, Outcome  # noqa: E402


def figures(name, replace=None, drop=None):
    text = (CASES / name).read_text()
    lines = []
    for line in text.splitlines():
        key = line.split(" = ")[0]
        if key == drop:
            continue
        if replace and key in replace:
            line = f"{key} = {replace[key]}"
        lines.append(line)
    return logic.parse_run("\n".join(lines))[0]


def case(cycles, bits, distance=None):
    return Outcome(result="DONE" if bits == 8 else "FAIL", cause="none", cycles=cycles, bits=bits,
                   delay_code=30, centre_distance_ui=distance)


# one training's outcome

def test_trained_run_and_its_distance_from_the_centre():
    outcome = model_bench.outcome(figures("model_run_lane.txt"))
    assert (outcome.result, outcome.cycles, outcome.bits, outcome.delay_code) == ("DONE", 2471, 8, 35)
    # common-eye margin 213.0 ps, chosen code's 205.9 ps
    assert outcome.centre_distance_ui == pytest.approx(7.1 / 500, abs=1e-6)


def test_distance_takes_the_margin_lost_not_gained():
    outcome = model_bench.outcome(figures("model_run_lane.txt",
                                          replace={"centre_margin_ps": "113.0"}))
    assert outcome.centre_distance_ui == pytest.approx(0.2)
    with pytest.raises(ModelBenchError, match="more margin"):
        model_bench.outcome(figures("model_run_lane.txt", replace={"centre_margin_ps": "263.0"}))


def test_failed_training_has_no_distance():
    outcome = model_bench.outcome(figures("logic_run_cal_fail.txt"))
    assert (outcome.result, outcome.cause, outcome.bits) == ("FAIL", "offset_search_at_rail_code", 0)
    assert outcome.centre_distance_ui is None


@pytest.mark.parametrize("replace, drop, message", [
    ({"training_result": "STROBE"}, None, "not in DONE or FAIL"),
    (None, "training_result", "not in DONE or FAIL"),
    ({"common_margin_ps": "nan"}, None, "common_margin_ps is not a number"),
    ({"centre_margin_ps": "12.x"}, None, "centre_margin_ps is not a number"),
    (None, "common_margin_ps", "no common_margin_ps"),
    ({"train_cycles": "-3"}, None, "train_cycles is not a count"),
    (None, "converged_bits", "no converged_bits"),
])
def test_broken_run_fails(replace, drop, message):
    with pytest.raises(ModelBenchError, match=message):
        model_bench.outcome(figures("model_run_lane.txt", replace=replace, drop=drop))


# worst cases

@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_worst_training_takes_most_cycles_and_fewest_bits(order):
    cases = [case(2483, 8), case(2461, 7)]
    assert model_bench.worst_training([cases[i] for i in order]) == (2483, 7)


def test_worst_training_needs_a_case():
    with pytest.raises(ModelBenchError, match="no skew case"):
        model_bench.worst_training([])


@pytest.mark.parametrize("order", [(0, 1, 2), (2, 1, 0), (1, 0, 2)])
def test_worst_distance_skips_failed_trainings(order):
    cases = [case(2470, 8, 0.021), case(2490, 8, 0.004), case(316, 0)]
    assert model_bench.worst_distance([cases[i] for i in order]) == 0.021


def test_no_distance_without_a_trained_case():
    assert model_bench.worst_distance([case(316, 0), case(400, 3)]) is None


# lane bit

def test_lane_figures_of_the_victim_pin():
    lane = model_bench.lane_figures(figures("model_run_lane.txt"))
    assert lane.pin == 3
    assert (lane.strobe_code, lane.offset_code, lane.train_cycles) == (35, 32, 2471)
    assert lane.eye_width_ui == pytest.approx(461.2 / 500)
    assert lane.sampling_even_ui == pytest.approx(-0.0488)
    assert lane.sampling_odd_ui == pytest.approx(0.0184)


def test_lane_figures_carry_every_pins_offset_code():
    replace = {f"offset_code_{pin}": str(30 + pin) for pin in range(8)}
    lane = model_bench.lane_figures(figures("model_run_lane.txt", replace=replace))
    assert lane.offset_codes == [30, 31, 32, 33, 34, 35, 36, 37]
    assert lane.offset_code == 33


def test_lane_figures_of_another_pin():
    lane = model_bench.lane_figures(figures("model_run_lane.txt"), pin=5)
    assert lane.eye_width_ui == pytest.approx(462.9 / 500)
    assert lane.sampling_even_ui == pytest.approx(-0.0494)


@pytest.mark.parametrize("replace, drop, message", [
    (None, "eye_width_ps_3", "no eye_width_ps_3"),
    ({"eye_width_ps_3": "0.0"}, None, "out of range"),
    ({"eye_width_ps_3": "612.0"}, None, "out of range"),
    ({"offset_code_3": "64"}, None, "out of range"),
    ({"offset_code_6": "70"}, None, "offset_code_6 out of range"),
    (None, "offset_code_0", "no offset_code_0"),
    (None, "sampling_odd_ui_3", "no sampling_odd_ui_3"),
    ({"training_result": "FAIL"}, None, "ended in FAIL"),
])
def test_broken_lane_run_fails(replace, drop, message):
    with pytest.raises(ModelBenchError, match=message):
        model_bench.lane_figures(figures("model_run_lane.txt", replace=replace, drop=drop))


def test_lane_training_on_the_typical_file(tmp_path):
    lane = model_bench.train_lane_bit(CASES / "model_params_tt.txt", tmp_path)
    assert (lane.pin, lane.strobe_code, lane.offset_code) == (3, 35, 32)
    assert lane.eye_width_ui == pytest.approx(0.922, abs=0.01)
    assert abs(lane.sampling_even_ui) < 0.1 and abs(lane.sampling_odd_ui) < 0.1
    assert lane.sampling_even_ui < lane.sampling_odd_ui


@pytest.mark.parametrize("name", ["no_such_file.txt", "model_bad_number.txt"])
def test_lane_training_refuses_a_bad_parameter_file(tmp_path, name):
    with pytest.raises(ModelBenchError):
        model_bench.train_lane_bit(CASES / name, tmp_path)

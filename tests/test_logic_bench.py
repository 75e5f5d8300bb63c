import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import logic  # noqa: E402


def parsed(name):
    return logic.parse_run((CASES / name).read_text())


def test_done_run_figures():
    figures, errors = parsed("logic_run_done.txt")
    assert errors == 0
    assert figures["training_result"] == "DONE"
    assert figures["failures"] == "0"
    assert figures["rx_latency_words"] == "4"
    assert figures["offset_code_4"] == "2"


def test_assertion_errors_counted_apart_from_stop_notes():
    figures, errors = parsed("logic_run_assertions.txt")
    assert errors == 2
    assert figures["failures"] == "1"


def test_run_without_failures_line_fails():
    with pytest.raises(logic.BenchError, match="no failures line"):
        parsed("logic_run_cut.txt")


def test_garbled_failures_fails():
    with pytest.raises(logic.BenchError, match="not a count"):
        parsed("logic_run_garbled.txt")


def test_figure_twice_fails():
    text = (CASES / "logic_run_done.txt").read_text() + "delay_code = 12\n"
    with pytest.raises(logic.BenchError, match="twice"):
        logic.parse_run(text)


def test_summary_adds_failures_and_assertions():
    results = {"phase0": parsed("logic_run_done.txt"),
               "phase1": parsed("logic_run_assertions.txt"),
               "cal_fail": parsed("logic_run_cal_fail.txt")}
    summary = logic.summarise(results)
    assert summary["failures"] == 3
    assert summary["cal_fail_flagged"] == 1
    assert summary["flush_words"] == 8
    assert summary["train_cycles"] == 2471


@pytest.mark.parametrize("order", [("phase0", "phase1"), ("phase1", "phase0")])
def test_summary_takes_the_longest_latency(order):
    runs = {"phase0": parsed("logic_run_done.txt"), "phase1": parsed("logic_run_assertions.txt")}
    results = {name: runs[name] for name in order}
    results["cal_fail"] = parsed("logic_run_cal_fail.txt")
    assert logic.summarise(results)["rx_latency_words"] == 6


def test_summary_needs_the_calibration_failure_case():
    with pytest.raises(logic.BenchError, match="cal_fail_flagged"):
        logic.summarise({"phase0": parsed("logic_run_done.txt")})


def test_missing_parameters_fail(tmp_path):
    with pytest.raises(logic.BenchError, match="missing"):
        logic.run_case(tmp_path / "no_binary", tmp_path, [], parameters=tmp_path / "none.txt")

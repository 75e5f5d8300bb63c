import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import logic_flow  # noqa: E402


def checks(name):
    return logic_flow.parse_corner_checks((CASES / name).read_text())


def drc(report, log):
    return logic_flow.parse_route_drc((CASES / report).read_text(), (CASES / log).read_text())


def test_known_answer():
    figures = checks("checks_met.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(0.4321)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.0815)
    assert figures["setup_slack_fast_ns"] == pytest.approx(2.75)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.0230)
    assert figures["cells"] == 17012
    assert figures["cell_area_um2"] == pytest.approx(301234.5)
    assert figures["core_area_um2"] == pytest.approx(655360.0)


def test_negative_slacks_worst_first_and_last():
    figures = checks("checks_violated.rpt")
    assert figures["setup_slack_slow_ns"] == pytest.approx(-0.3120)
    assert figures["hold_slack_slow_ns"] == pytest.approx(-0.0200)
    assert figures["setup_slack_fast_ns"] == 0.0


def test_violated_slack_that_rounds_to_zero_stays_negative():
    assert checks("checks_violated.rpt")["hold_slack_fast_ns"] == pytest.approx(-0.0001)


@pytest.mark.parametrize("order", [1, -1])
def test_worst_of_several_in_both_orders(order):
    text = (CASES / "checks_met.rpt").read_text()
    section = logic_flow.sections(text)["slow setup"]
    paths = "\n".join(section).split("Startpoint:")[1:]
    lines = "".join("Startpoint:" + path for path in paths[::order]).splitlines()
    assert logic_flow.worst_slack(lines, "slow", "max") == pytest.approx(0.4321)


@pytest.mark.parametrize("name", [
    "checks_no_fast_hold.rpt",
    "checks_garbled_slack.rpt",
    "checks_no_paths.rpt",
    "checks_wrong_corner.rpt",
    "checks_time_ps.rpt",
    "checks_path_cut.rpt",
    "checks_sign_mismatch.rpt",
    "checks_no_design.rpt",
])
def test_bad_report_fails(name):
    with pytest.raises(logic_flow.FlowError):
        checks(name)


def test_empty_report_fails():
    with pytest.raises(logic_flow.FlowError):
        logic_flow.parse_corner_checks("")


def test_clean_route():
    assert drc("route_drc_clean.rpt", "route_clean.log") == 0


def test_violations_left_after_routing():
    assert drc("route_drc_three.rpt", "route_three.log") == 3


def test_route_counts_that_disagree_fail():
    with pytest.raises(logic_flow.FlowError):
        drc("route_drc_clean.rpt", "route_three.log")


def test_unfinished_route_fails():
    with pytest.raises(logic_flow.FlowError):
        drc("route_drc_clean.rpt", "route_unfinished.log")


def test_missing_report_fails(tmp_path):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.read(tmp_path / "6_corner_checks.rpt")


@pytest.mark.parametrize("environ, cores", [
    ({"FLOW_CORES": "2"}, 2),
    ({"FLOW_CORES": "2", "CI": "true"}, 2),
])
def test_cores_from_flow_cores(environ, cores):
    assert logic_flow.flow_cores(environ) == cores


def test_cores_capped_in_ci():
    assert logic_flow.flow_cores({"CI": "true"}) <= logic_flow.CI_CORES


@pytest.mark.parametrize("text", ["0", "two", "-1"])
def test_bad_flow_cores_fails(text):
    with pytest.raises(logic_flow.FlowError):
        logic_flow.flow_cores({"FLOW_CORES": text})

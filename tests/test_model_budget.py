"""Parameter file reader and link budget of the byte model, on the known-answer parameter files."""

import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.budget import link_budget  # noqa: E402
from model.params import ParameterError, read_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
BUDGET = ROOT / "model" / "budget.py"


def budget(case, threshold_mv):
    return link_budget(read_parameters(CASES / case), threshold_mv * 1e-3)


# Reader

def test_reader_takes_the_tt_file():
    params = read_parameters(CASES / "model_params_tt.txt")
    assert params["dt"] == 15.625e-12
    assert params["vref"] == 0.6
    assert params["line_rise"].size == params["couple_fall"].size == 192
    assert params["dqs_even"].size == 128 and params["rx_threshold"].size == 64
    assert params["rx_threshold"][42] - params["rx_threshold"][32] > 0 > params["rx_threshold"][10] - params["rx_threshold"][0]


@pytest.mark.parametrize("case, message", [
    ("model_bad_missing.txt", "rj_rms missing"),
    ("model_bad_unknown.txt", "unknown name rx_hysteresis"),
    ("model_bad_number.txt", "value 0 of tx_latency unreadable"),
    ("model_bad_count.txt", "dqs_even has 127 values against its count 128"),
    ("model_bad_table.txt", "rx_threshold needs 64 values, not 63"),
    ("model_bad_length.txt", "differ in length"),
    ("model_none.txt", "no parameter file"),
])
def test_reader_rejects_faulty_files(case, message):
    with pytest.raises(ParameterError, match=message):
        read_parameters(CASES / case)


# Budget terms

def test_ramp_budget():
    """No loss or crosstalk; rising and falling delays of 198.6 and 298.6 ps at 2.4 V/ns, and
    5 mV of threshold error cost 5 mV / (2.4 V/ns) on each edge."""
    terms = budget("model_ramp.txt", 5.0)
    assert terms["loss_ps"] == pytest.approx(0, abs=0.01)
    assert terms["crosstalk_ps"] == pytest.approx(0, abs=0.01)
    assert terms["receiver_dcd_ps"] == pytest.approx(100, abs=0.01)
    assert terms["threshold_ps"] == pytest.approx(2 * 5e-3 / 2.4e9 * 1e12, abs=0.01)
    assert terms["eye_width_ui"] == pytest.approx((500 - 100 - 4.1667) / 500, abs=1e-4)
    assert terms["eye_height_mv"] == pytest.approx(1200, abs=0.01)
    assert terms["height_margin_mv"] == pytest.approx(600 - 5, abs=0.01)


def test_threshold_error_costs_both_ways():
    small, large = budget("model_ramp.txt", 2.0), budget("model_ramp.txt", 8.0)
    assert large["threshold_ps"] == pytest.approx(4 * small["threshold_ps"])
    assert large["eye_width_ui"] < small["eye_width_ui"]
    assert large["height_margin_mv"] == pytest.approx(small["height_margin_mv"] - 6, abs=1e-6)


def test_tail_budget():
    """A slow last tenth of the swing moves crossings between 500 and 527.8 ps."""
    terms = budget("model_tail.txt", 0.0)
    assert terms["loss_ps"] == pytest.approx(500 * (0.6 / 1.08 - 0.5), abs=0.05)
    assert terms["receiver_dcd_ps"] == pytest.approx(0, abs=1e-6)


def test_crosstalk_budget():
    """Each neighbour's single bit couples a tenth of the 1.2 V ramp: 60 mV at the crossing from
    the bit now and 60 mV from the bit before, 120 mV at the eye centre, for two neighbours."""
    terms = budget("model_couple.txt", 0.0)
    assert terms["crosstalk_mv"] == pytest.approx(240, abs=0.01)
    assert terms["crosstalk_ps"] == pytest.approx(0.240 / 2.4e9 * 1e12, abs=0.01)
    assert terms["eye_height_mv"] == pytest.approx(1200 - 240, abs=0.01)


def test_switching_and_noise_terms():
    terms = budget("model_sso.txt", 0.0)
    assert terms["sso_mv"] == pytest.approx(8 * 20, abs=1e-9)
    assert terms["sso_ps"] == pytest.approx(0.160 / 2.4e9 * 1e12, abs=0.01)
    tt = budget("model_params_tt.txt", 0.0)
    assert tt["rj_ps"] == pytest.approx(2 * 7.034 * 1.5, abs=0.01)
    assert tt["noise_mv"] == pytest.approx(7.034, abs=0.001)


def test_tt_budget_is_plausible():
    terms = budget("model_params_tt.txt", 2.5)
    assert 0.8 < terms["eye_width_ui"] < 0.95
    assert 900 < terms["eye_height_mv"] < 1200
    assert 0.3 < terms["width_margin_ui"] < terms["eye_width_ui"] / 2


def test_budget_command():
    result = subprocess.run([sys.executable, str(BUDGET), str(CASES / "model_ramp.txt"), "--threshold-mv", "5"],
                            capture_output=True, text=True)
    assert result.returncode == 0
    figures = dict(line.split(" = ") for line in result.stdout.splitlines())
    assert float(figures["budget_eye_width_ui"]) == pytest.approx((500 - 104.1667) / 500, abs=1e-4)
    assert float(figures["budget_eye_height_mv"]) == pytest.approx(1200, abs=0.01)


@pytest.mark.parametrize("arguments", [["model_none.txt", "--threshold-mv", "5"],
                                       ["model_bad_number.txt", "--threshold-mv", "5"],
                                       ["model_ramp.txt"]])
def test_budget_command_fails_on_faulty_input(arguments):
    arguments = [str(CASES / arguments[0]), *arguments[1:]]
    result = subprocess.run([sys.executable, str(BUDGET), *arguments], capture_output=True, text=True)
    assert result.returncode != 0
    assert "budget_" not in result.stdout


def test_slope_is_taken_at_vref():
    params = read_parameters(CASES / "model_ramp.txt")
    steeper = dict(params, line_rise=2 * params["line_rise"], line_fall=2 * params["line_fall"])
    assert link_budget(steeper, 5e-3)["threshold_ps"] == pytest.approx(
        link_budget(params, 5e-3)["threshold_ps"] / 2, rel=1e-6)
    assert np.isclose(link_budget(steeper, 5e-3)["swing_mv"], 2400)

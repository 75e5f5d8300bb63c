import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import reset  # noqa: E402


def parsed(name):
    return reset.parse_run((CASES / name).read_text())


def test_clean_run():
    unknown, signatures, errors = parsed("reset_run_clean.txt")
    assert unknown == set()
    assert errors == 0
    assert signatures["tx_d"] == "b61eca87012c0679"


def test_assertions_before_reset_are_not_counted():
    unknown, _, errors = parsed("reset_run_deposit.txt")
    assert unknown == set()
    assert errors == 0


def test_assertion_after_reset_is_counted():
    _, _, errors = parsed("reset_run_late_assertion.txt")
    assert errors == 1


def test_run_without_reset_shows_unknown_outputs():
    unknown, _, _ = parsed("reset_run_no_reset.txt")
    assert len(unknown) == 9
    assert "dqs_oe" not in unknown


def test_count_that_disagrees_with_the_list_fails():
    with pytest.raises(reset.BenchError, match="counts 2"):
        parsed("reset_run_miscount.txt")


def test_missing_signature_fails():
    text = (CASES / "reset_run_clean.txt").read_text().replace("signature_cal", "# cal")
    with pytest.raises(reset.BenchError, match="cal"):
        reset.parse_run(text)


@pytest.mark.parametrize("first", [None, 11])
def test_state_dependent_port_counts_as_unknown(first):
    clean = parsed("reset_run_clean.txt")
    changed = (set(), dict(clean[1], os_code="0123456789abcdef"), 0)
    runs = {(1, first): clean, (1, 12 if first is None else None): changed}
    assert reset.unknown_ports(runs) == {"os_code"}


def test_other_stimulus_may_differ():
    clean = parsed("reset_run_clean.txt")
    other = (set(), dict(clean[1], os_code="0123456789abcdef"), 0)
    assert reset.unknown_ports({(1, None): clean, (2, None): other}) == set()

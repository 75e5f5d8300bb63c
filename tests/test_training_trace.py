import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import training_trace  # noqa: E402


def test_small_map():
    codes, passes, settings = training_trace.read_pass_map(CASES / "pass_map_small.txt")
    assert list(codes) == list(range(8))
    assert settings == {"centre": 4, "eye_start": 3, "eye_codes": 4}
    assert list(passes[:, -1]) == [1, 0, 0, 1, 1, 1, 1, 0]
    assert passes[1, 1] == 0 and passes[7, 3] == 0


@pytest.mark.parametrize("name, message", [
    ("pass_map_bad_byte.txt", "AND"),
    ("pass_map_no_centre.txt", "centre"),
    ("pass_map_gap.txt", "steps of 1"),
])
def test_broken_maps_fail(name, message):
    with pytest.raises(training_trace.PassMapError, match=message):
        training_trace.read_pass_map(CASES / name)


def test_garbled_line_fails(tmp_path):
    text = (CASES / "pass_map_small.txt").read_text().replace("4 1 1 1 1", "4 1 one 1 1")
    path = tmp_path / "garbled.txt"
    path.write_text(text)
    with pytest.raises(training_trace.PassMapError, match="line"):
        training_trace.read_pass_map(path)

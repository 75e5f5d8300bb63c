import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import strobe_margin  # noqa: E402


def test_points_of_the_section_table():
    points = strobe_margin.read_code_sweep(CASES / "code_sweep_small.rst")
    assert [p.code for p in points] == [10, 14, 18]
    assert [p.errors for p in points] == [0, 0, 2]
    assert points[0].eye_width_ui == 0.9
    assert points[0].even_ui == -0.2 and points[0].odd_ui == -0.18
    assert points[2].even_ui == 0.0 and points[2].odd_ui == 0.02


def test_the_project_code_sweep_reads():
    points = strobe_margin.read_code_sweep(ROOT / "doc" / "code_sweep.rst")
    assert len(points) >= 2
    assert all(0 < p.eye_width_ui <= 1 for p in points)


@pytest.mark.parametrize("old, new, message", [
    ("Result at tt", "Result at ss_hot", "no section"),
    ("     - 0.920\n", "", "6 cells"),
    ("     - -0.100", "     - -0.1oo", "not a number"),
    ("     - 18\n", "     - 12\n", "do not rise"),
    ("     - 2\n", "     - 1.5\n", "no count"),
    ("     - 0.910", "     - 91.0", "eye width"),
])
def test_broken_code_sweeps_fail(tmp_path, old, new, message):
    text = (CASES / "code_sweep_small.rst").read_text()
    assert old in text
    path = tmp_path / "code_sweep.rst"
    path.write_text(text.replace(old, new))
    with pytest.raises(strobe_margin.SweepError, match=message):
        strobe_margin.read_code_sweep(path)


def test_plot_gives_the_codes_where_the_line_leaves_the_eye(tmp_path):
    output = tmp_path / "margin.png"
    span = strobe_margin.plot(CASES / "pass_map_small.txt", CASES / "code_sweep_small.rst", output)
    assert span[0] == pytest.approx(-0.4)
    assert span[1] == pytest.approx(35.6)
    assert output.stat().st_size < 80_000


def test_plot_with_instants_moving_earlier_fails(tmp_path):
    text = (CASES / "code_sweep_small.rst").read_text()
    path = tmp_path / "code_sweep.rst"
    path.write_text(text.replace("-0.200", "+0.300").replace("-0.180", "+0.320"))
    with pytest.raises(strobe_margin.SweepError, match="later"):
        strobe_margin.plot(CASES / "pass_map_small.txt", path, tmp_path / "margin.png")

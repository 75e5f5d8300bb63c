"""Tests of the calibration buffer bench's opened loop."""

import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "bench"))

import cal_buffer  # noqa: E402

CELL = """.subckt rx_vddr vref vcal ibias vddr nbias pbias en vdd vss
XMC1 cmir vcal ctail vss sg13_lv_nmos w=20u l=2u ng=4
XMC2 cg vref ctail vss sg13_lv_nmos w=20u l=2u ng=4
XMCO vcal cg vdd vdd sg13_lv_pmos w=80u l=0.5u ng=20
.ends rx_vddr
"""


def test_only_the_pair_gate_moves():
    opened = cal_buffer.loop_cell(CELL)
    assert ".subckt rx_vddr_loop vref vcal vcal_loop ibias" in opened
    assert "XMC1 cmir vcal_loop ctail vss" in opened
    assert "XMC2 cg vref ctail vss" in opened
    assert "XMCO vcal cg vdd vdd" in opened
    assert opened.rstrip().endswith(".ends rx_vddr_loop")


def test_the_project_cell_opens():
    opened = cal_buffer.loop_cell((ROOT / "spice/rx_vddr.sp").read_text())
    assert opened.count("vcal_loop") == 2


@pytest.mark.parametrize("text, message", [
    (CELL.replace("XMC1 cmir vcal ", "XMC1 cmir vref "), "found 0 times"),
    (CELL + CELL.splitlines()[1] + "\n", "found 2 times"),
    (CELL.replace("vref vcal ibias", "vcal vref ibias"), "port line"),
])
def test_a_changed_cell_fails(text, message):
    with pytest.raises(ValueError, match=message):
        cal_buffer.loop_cell(text)


def test_outside_signoff_the_bench_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench/cal_buffer.py")], cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_" in result.stderr

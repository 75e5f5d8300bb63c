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
    assert ".subckt rx_vddr_loop vref vcal ibias vddr nbias pbias en vdd vss vcal_loop" in opened
    assert "XMC1 cmir vcal_loop ctail vss" in opened
    assert "XMC2 cg vref ctail vss" in opened
    assert "XMCO vcal cg vdd vdd" in opened
    assert opened.rstrip().endswith(".ends rx_vddr_loop")


def test_the_project_cell_opens():
    opened = cal_buffer.loop_cell((ROOT / "spice/rx_vddr.sp").read_text())
    assert opened.count("vcal_loop") == 2


def test_an_extracted_cell_opens_by_its_nets():
    # Magic names devices by number and may swap drain and source
    extracted = CELL.replace("XMC1 cmir vcal ctail", "X25 ctail vcal cmir")
    opened = cal_buffer.loop_cell(extracted)
    assert "X25 ctail vcal_loop cmir vss" in opened


@pytest.mark.parametrize("text, message", [
    (CELL.replace("XMC1 cmir vcal ", "XMC1 cmir vref "), "0 loop input"),
    (CELL.replace("XMC2 cg vref ctail", "XMC2 cg vcal ctail"), "2 loop input"),
    (CELL.replace("vref vcal ibias", "vcal vref ibias"), "the deck expects"),
])
def test_a_changed_cell_fails(text, message):
    with pytest.raises(ValueError, match=message):
        cal_buffer.loop_cell(text)


def test_outside_signoff_the_bench_fails(tmp_path):
    result = subprocess.run([sys.executable, str(ROOT / "bench/cal_buffer.py")], cwd=tmp_path,
                            env={"PATH": "/usr/bin:/bin"}, capture_output=True, text=True)
    assert result.returncode == 1
    assert "SIGNOFF_" in result.stderr

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "doc" / "plots"))

import lane_eye  # noqa: E402

UI = lane_eye.UI


def test_figures_of_a_lane_log():
    figures = lane_eye.read_figures(CASES / "lane_command_good.log")
    assert figures["eye_width_ui"] == 0.92909
    assert figures["pad_eye_height_mv"] == 1198.08
    assert figures["bits_compared"] == 127
    assert figures["sampling_even_ui"] == -0.0903733


@pytest.mark.parametrize("old, new, message", [
    ("eye_width_ui = 0.92909", "eye_width_ui = 0.929o9", "line 6"),
    ("eye_width_ui = 0.92909", "eye_width_ui = nan", "line 6"),
    ("pad_eye_height_mv = 1198.08\n", "", "no pad_eye_height_mv"),
    ("prbs_errors = 0", "bits_compared = 127", "printed twice"),
])
def test_broken_lane_logs_fail(tmp_path, old, new, message):
    text = (CASES / "lane_command_good.log").read_text()
    assert old in text
    path = tmp_path / "command.log"
    path.write_text(text.replace(old, new))
    with pytest.raises(lane_eye.LaneRunError, match=message):
        lane_eye.read_figures(path)


def test_receiver_view_from_the_cells():
    assert lane_eye.receiver_view(CASES / "lane_cells_extracted.spice") == "extracted"
    assert lane_eye.receiver_view(CASES / "lane_cells_schematic.spice") == "schematic"


def test_half_extracted_or_missing_receiver_fails(tmp_path):
    text = (CASES / "lane_cells_extracted.spice").read_text()
    path = tmp_path / "cells.spice"
    path.write_text(text.replace("* rx_vddr, extracted by the project\n", ""))
    with pytest.raises(lane_eye.LaneRunError, match="only rx_afe"):
        lane_eye.receiver_view(path)
    path.write_text(text.replace(".subckt rx_afe", ".subckt rx_afe_old"))
    with pytest.raises(lane_eye.LaneRunError, match="no subcircuit rx_afe"):
        lane_eye.receiver_view(path)


def test_supply_from_the_header(tmp_path):
    path = tmp_path / "header.spice"
    path.write_text("* ss_hot\n.temp 125\n.param vdd=1.14\n")
    assert lane_eye.supply(path) == 1.14
    for text, message in (("* tt\n", "0 times"), (".param vdd=1.2\n.param vdd=1.2\n", "2 times"),
                          (".param vdd=1.2v\n", "not a number"), (".param vdd=12\n", "12.0 V")):
        path.write_text(text)
        with pytest.raises(lane_eye.LaneRunError, match=message):
            lane_eye.supply(path)


def test_folding_cuts_whole_periods():
    t = np.arange(0, 10.5, 0.5)
    traces = lane_eye.folded(t, t * 2, 1.0, 8.0, 2.0)
    assert len(traces) == 3
    times, values = traces[1]
    assert list(times) == [0.0, 0.5, 1.0, 1.5, 2.0]
    assert list(values) == [6.0, 7.0, 8.0, 9.0, 10.0]
    with pytest.raises(lane_eye.LaneRunError):
        lane_eye.folded(t, t, 9.0, 10.0, 2.0)


def square(edge_phase, stop=40e-9, step=5e-12):
    """Alternating bits with edges of 40 ps at edge_phase within every UI."""
    t = np.arange(0, stop, step)
    phase = np.mod(t - edge_phase, 2 * UI)
    v = np.clip(phase / 40e-12, 0, 1) - np.clip((phase - UI) / 40e-12, 0, 1)
    return t, v


@pytest.mark.parametrize("edge_phase", [100e-12, 400e-12])
def test_window_puts_the_eye_centre_in_the_middle(edge_phase):
    t, v = square(edge_phase)
    start = lane_eye.window_start(t, v, 0.5, 3e-9, 35e-9)
    centre = edge_phase + 20e-12 + UI / 2
    assert 3e-9 <= start < 3e-9 + UI
    assert (start + UI - centre) % UI == pytest.approx(0, abs=2e-12) or \
        (start + UI - centre) % UI == pytest.approx(UI, abs=2e-12)


def test_window_without_crossings_fails():
    t = np.arange(0, 40e-9, 5e-12)
    with pytest.raises(lane_eye.LaneRunError):
        lane_eye.window_start(t, np.ones_like(t), 0.5, 3e-9, 35e-9)


def write_run(folder, stop=40e-9):
    folder.mkdir(parents=True)
    t, v = square(120e-12, stop)
    names = ["v(dq_far)", "v(xrxv.rxp)", "v(xrxv.rxn)"]
    rows = np.column_stack([t, 1.2 * v, 1.2 * v, 1.2 * (1 - v)])
    header = " time " + " ".join(names)
    np.savetxt(folder / "lane.txt", rows, header=header, comments="", fmt="%.10e")
    (folder / "command.log").write_text((CASES / "lane_command_good.log").read_text())
    (folder / "cells.spice").write_text((CASES / "lane_cells_extracted.spice").read_text())
    (folder / "header.spice").write_text("* tt\n.temp 27\n.param vdd=1.2\n")


def test_plot_of_a_run_is_small(tmp_path):
    write_run(tmp_path / "run" / "tt")
    output = tmp_path / "eye.png"
    lane_eye.plot(tmp_path / "run", "tt", output)
    assert output.read_bytes()[:8] == b"\x89PNG\r\n\x1a\n"
    assert output.stat().st_size < 80_000


def test_plot_of_a_missing_corner_or_file_fails(tmp_path):
    write_run(tmp_path / "run" / "tt")
    with pytest.raises(lane_eye.LaneRunError, match="no run folder"):
        lane_eye.plot(tmp_path / "run", "ss_hot", tmp_path / "eye.png")
    (tmp_path / "run" / "tt" / "lane.txt").unlink()
    with pytest.raises(lane_eye.MeasureError, match="no such file"):
        lane_eye.plot(tmp_path / "run", "tt", tmp_path / "eye.png")

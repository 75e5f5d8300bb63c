import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "doc" / "plots"))
import layout as plot  # noqa: E402


def write_cell(path, name, width, height):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    cell.shapes(layout.layer(8, 0)).insert(db.DBox(0, 0, width, height))
    layout.write(str(path))


def test_outline_is_the_cell_box_in_um(tmp_path):
    write_cell(tmp_path / "a.gds", "rx_afe", 52.5, 31.25)
    assert plot.outline(tmp_path / "a.gds", "rx_afe") == pytest.approx((52.5, 31.25))


def test_outline_refuses_a_missing_or_empty_cell(tmp_path):
    write_cell(tmp_path / "a.gds", "other", 2, 1)
    with pytest.raises(plot.LayoutError):
        plot.outline(tmp_path / "a.gds", "rx_afe")
    layout = db.Layout()
    layout.create_cell("rx_afe")
    layout.write(str(tmp_path / "b.gds"))
    with pytest.raises(plot.LayoutError):
        plot.outline(tmp_path / "b.gds", "rx_afe")


def test_outline_refuses_a_missing_file(tmp_path):
    with pytest.raises(Exception):
        plot.outline(tmp_path / "none.gds", "rx_afe")

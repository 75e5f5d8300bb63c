import re
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import lane  # noqa: E402
import lane_deck as deck  # noqa: E402
from measure import MeasureError, Waves, prbs7  # noqa: E402

UI = deck.UI
DECK = deck.LANE_DECK.read_text()


def deck_lines():
    """Lines of bench/lane.sp outside .control, with continuations joined."""
    lines = []
    for raw in DECK.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:].strip()
        else:
            lines.append(raw.strip())
    body = "\n".join(lines).split(".control")[0]
    return [line for line in body.splitlines() if line and not line.startswith("*")]


def test_committed_clocks_match_the_short_decks():
    words = [" ".join(line.split()) for line in deck_lines()]
    for line in deck.bench_clocks():
        assert " ".join(line.split()) in words


def test_includes_drive_every_code_pin_of_the_deck():
    pins = set()
    for line in deck_lines():
        pins.update(re.findall(r"\b(sel\d+|os[vacsx]\d)\b", line))
    codes = deck.codes_include(5, [33] * 8)
    driven = [line.split()[1] for line in codes if line.startswith("r")]
    assert len(driven) == len(set(driven))
    assert set(driven) == pins
    assert len(pins) == 127 + 5 * 6


def test_includes_drive_every_source_node_of_the_deck():
    driver = {"r_out": 40.0, "edge_20_80": 30e-12, "launch0": 7.7e-9}
    stimulus = deck.stimulus_include(list(prbs7(64)), driver, 30e-9, 1.2)
    sources = {line.split()[1] for line in stimulus if line.startswith("v")}
    wanted = {word for line in deck_lines() for word in line.split() if word.endswith("_src")}
    wanted -= {line.split()[1] for line in deck_lines() if line.startswith("v")}
    assert wanted == {f"d{index}_src" for index in range(8)}
    assert wanted <= sources
    deck_words = {word for line in deck_lines() for word in line.split()}
    far_ends = {node for line in stimulus if line.startswith("r") for node in line.split()[1:3]}
    far_ends -= sources | {"0"}
    assert far_ends == {"nba_near", "nbc_near", "sa_near", "sc_near", "x_pad"}
    assert far_ends <= deck_words
    assert ".csparam lane_stop=3.000000e-08" in stimulus
    assert "ragg_a agg_a_src nba_near 40.0000" in stimulus
    assert "rsso sso_src x_pad 8.0000" in stimulus


def test_delay_code_is_a_thermometer():
    levels = dict(line.split()[1:3] for line in deck.codes_include(3, [32] * 8) if line.startswith("rsel"))
    assert [levels[f"sel{bit}"] for bit in range(5)] == ["code_high"] * 3 + ["code_low"] * 2
    assert levels["sel126"] == "code_low"


@pytest.mark.parametrize("code, high", [(33, {5, 0}), (30, {4, 3, 2, 1})])
def test_offset_code_bits(code, high):
    codes = [32] * 8
    codes[0] = code
    levels = dict(line.split()[1:3] for line in deck.codes_include(0, codes) if line.startswith("rosv"))
    assert {bit for bit in range(6) if levels[f"osv{bit}"] == "code_high"} == high
    strobe = dict(line.split()[1:3] for line in deck.codes_include(0, codes) if line.startswith("ross"))
    assert {bit for bit in range(6) if strobe[f"oss{bit}"] == "code_high"} == {5}


@pytest.mark.parametrize("strobe, offsets", [(128, [32] * 8), (-1, [32] * 8), (0, [64] + [32] * 7),
                                             (0, [32] * 7), (0, [32] * 7 + [33])])
def test_bad_codes_fail(strobe, offsets):
    with pytest.raises(ValueError):
        deck.codes_include(strobe, offsets)


def test_neighbours_carry_the_complement():
    driver = {"r_out": 40.0, "edge_20_80": 30e-12, "launch0": 7e-9}
    bits = [1, 0, 0, 1, 1, 1, 0, 1] * 4
    stimulus = deck.stimulus_include(bits, driver, 30e-9, 1.2)
    victim = next(line for line in stimulus if line.startswith("vsso"))
    neighbour = next(line for line in stimulus if line.startswith("vagg_a"))
    assert victim.split("pwl(")[1].split()[1] == "1.2000"
    assert neighbour.split("pwl(")[1].split()[1] == "0.0000"


@pytest.mark.parametrize("peak, expected", [(0.02, 20.0), (-0.03, -30.0)])
def test_worst_deviation_keeps_its_sign(peak, expected):
    t = np.linspace(0, 10e-9, 1001)
    v = 0.6 + 0.01 * np.sin(2 * np.pi * t / 2e-9)
    v[500] = 0.6 + peak
    assert lane.worst_deviation(t, v, 0.6, 1e-9, 9e-9) * 1e3 == pytest.approx(expected)


def test_worst_deviation_ignores_points_outside_the_window():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 0.6)
    v[50] = 0.9
    assert lane.worst_deviation(t, v, 0.6, 1e-9, 9e-9) == 0.0
    with pytest.raises(MeasureError):
        lane.worst_deviation(t, v, 0.6, 11e-9, 12e-9)


def test_offset_codes_argument():
    assert lane.offset_codes_argument("33") == 33
    assert lane.offset_codes_argument("33,32,32,32,32,32,32,31") == [33] + [32] * 6 + [31]
    for text in ("64", "32,32", "a"):
        with pytest.raises(Exception):
            lane.offset_codes_argument(text)


def test_corner_include_renames_the_supply(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* tt\n.lib models.lib mos_tt\n.temp 27\n.param vdd=1.2\n")

    class Corner:
        name = "tt"
        vdd = 1.2
        netlist = tmp_path / "cells.spice"

    Corner.header = header
    lines = deck.corner_include(Corner)
    assert ".param vdd=1.2" not in lines
    assert ".lib models.lib mos_tt" in lines and ".temp 27" in lines
    assert ".param vsupply=1.2" in lines
    assert lines[-1] == f".include {Corner.netlist}"


def test_node_named_after_a_parameter_fails(tmp_path):
    log = tmp_path / "lane.log"
    log.write_text("Node   Voltage\nclke   1.2\nxrxs.xdly.n0   0.1\n")
    lane.check_node_names(log)
    log.write_text("Node   Voltage\nclke   1.2\nxrxs.{vdd}   0.0066\n")
    with pytest.raises(lane.spice_run.SimulationError):
        lane.check_node_names(log)

import re
import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import lane  # noqa: E402
from measure import lane as lane_measure  # noqa: E402
import lane_deck as deck  # noqa: E402
from measure import Figures, MeasureError, prbs7  # noqa: E402
from model.budget import link_budget  # noqa: E402
from model.params import read_parameters  # noqa: E402
from model_bench import LaneTraining  # noqa: E402

UI = deck.UI
DECK = deck.LANE_DECK.read_text()
CASES = Path(__file__).resolve().parent / "cases"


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
        pins.update(re.findall(r"\b(sel\d+|os[a-z]\d)\b", line))
    codes = deck.codes_include(5, deck.OffsetCodes(33, 34, 35))
    driven = [line.split()[1] for line in codes if line.startswith("r")]
    assert len(driven) == len(set(driven))
    assert set(driven) == pins
    assert 127 < len(pins) <= 127 + 5 * 6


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
    codes = deck.codes_include(3, deck.OffsetCodes(32, 32, 32))
    levels = dict(line.split()[1:3] for line in codes if line.startswith("rsel"))
    assert [levels[f"sel{bit}"] for bit in range(5)] == ["code_high"] * 3 + ["code_low"] * 2
    assert levels["sel126"] == "code_low"


def code_bits(lines, tag):
    levels = dict(line.split()[1:3] for line in lines if line.startswith(f"ros{tag}"))
    assert len(levels) == 6
    return {bit for bit in range(6) if levels[f"os{tag}{bit}"] == "code_high"}


@pytest.mark.parametrize("code, high", [(33, {5, 0}), (30, {4, 3, 2, 1})])
def test_offset_code_bits(code, high):
    lines = deck.codes_include(0, deck.OffsetCodes(victim=code, neighbours=32, others=32))
    assert code_bits(lines, "v") == high
    assert code_bits(lines, "s") == {5}


def test_each_receiver_takes_its_own_code():
    lines = deck.codes_include(0, deck.OffsetCodes(victim=33, neighbours=30, others=1))
    assert code_bits(lines, "v") == {5, 0}
    assert code_bits(lines, "x") == {0}
    neighbours = [tag for tag in "acn" if any(line.startswith(f"ros{tag}") for line in lines)]
    assert neighbours
    for tag in neighbours:
        assert code_bits(lines, tag) == {4, 3, 2, 1}


@pytest.mark.parametrize("strobe, offsets", [(128, (32, 32, 32)), (-1, (32, 32, 32)), (0, (64, 32, 32)),
                                             (0, (32, -1, 32)), (0, (32, 32, 64))])
def test_bad_codes_fail(strobe, offsets):
    with pytest.raises(ValueError):
        deck.codes_include(strobe, deck.OffsetCodes(*offsets))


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
    assert lane_measure.worst_deviation(t, v, 0.6, 1e-9, 9e-9) * 1e3 == pytest.approx(expected)


def test_worst_deviation_ignores_points_outside_the_window():
    t = np.linspace(0, 10e-9, 1001)
    v = np.full_like(t, 0.6)
    v[50] = 0.9
    assert lane_measure.worst_deviation(t, v, 0.6, 1e-9, 9e-9) == 0.0
    with pytest.raises(MeasureError):
        lane_measure.worst_deviation(t, v, 0.6, 11e-9, 12e-9)


# sampling instants

@pytest.mark.parametrize("decision, expected", [(0.0, -0.2), (40e-12, -0.12)])
def test_sampling_offset_adds_the_decision_instant(decision, expected):
    edges = 3e-9 + np.arange(20) * 1e-9 + 100e-12
    assert lane_measure.sampling_offset(edges, decision, 200e-12) == pytest.approx(expected)


def test_sampling_offset_later_is_positive():
    edges = 3e-9 + np.arange(20) * 1e-9 + 300e-12
    assert lane_measure.sampling_offset(edges, 0.0, 200e-12 + 4 * UI) == pytest.approx(0.2)
    with pytest.raises(MeasureError):
        lane_measure.sampling_offset(np.array([]), 0.0, 200e-12)


# trained codes

def training(codes):
    return LaneTraining(pin=3, strobe_code=40, offset_code=codes[3], offset_codes=list(codes),
                        eye_width_ui=0.9, sampling_even_ui=-0.05, sampling_odd_ui=0.02, train_cycles=2471)


def test_lane_codes_from_the_model_pins():
    codes = lane.lane_codes(training([20, 20, 31, 33, 31, 20, 20, 20]))
    assert codes == deck.OffsetCodes(victim=33, neighbours=31, others=20)


@pytest.mark.parametrize("codes, expected", [([33, 33, 32, 33, 30, 31, 33, 31], (30, 33)),
                                             ([31, 30, 32, 33, 31, 31, 31, 30], (31, 31)),
                                             ([30, 31, 30, 33, 31, 31, 30, 31], (30, 31))])
def test_groups_take_the_code_most_pins_got(codes, expected, capsys):
    result = lane.lane_codes(training(codes))
    assert (result.neighbours, result.others) == expected
    assert "offset codes" in capsys.readouterr().err


def test_unanimous_groups_say_nothing(capsys):
    lane.lane_codes(training([32] * 8))
    assert capsys.readouterr().err == ""


# budget beside the lane

@pytest.mark.parametrize("code", [32, 40])
def test_budget_takes_the_victims_threshold(code):
    parameters = read_parameters(CASES / "model_params_tt.txt")
    error = abs(parameters["rx_threshold"][code] - parameters["vref"])
    terms = link_budget(parameters, error)
    figures = lane.budget_figures(parameters, code)
    assert figures == {"budget_eye_width_ui": terms["eye_width_ui"],
                       "budget_eye_height_mv": terms["eye_height_mv"]}


def test_budget_narrows_off_the_trimmed_code():
    parameters = read_parameters(CASES / "model_params_tt.txt")
    assert (lane.budget_figures(parameters, 52)["budget_eye_width_ui"]
            < lane.budget_figures(parameters, 32)["budget_eye_width_ui"])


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


def test_short_decks_drive_the_serialiser_inputs_through_their_impedance():
    lines = deck.data_inputs(list(prbs7(64)), 1.2, deck.CLOCK_START)
    resistors = {line.split()[2]: line.split()[3] for line in lines if line.startswith("rd")}
    assert resistors == {f"d{index}": "200" for index in range(8)}
    sources = {line.split()[1] for line in lines if line.startswith("vd")}
    assert sources == {f"d{index}_src" for index in range(8)}


def delayed_square(t, edges, rise_delay, fall_delay, low, high):
    """A waveform that switches at each edge (rising first), each switch delayed by its sense."""
    v = np.full_like(t, low)
    for index, edge in enumerate(edges):
        rising = index % 2 == 0
        when = edge + (rise_delay if rising else fall_delay)
        v = np.where(t >= when, high if rising else low, v)
    return v


def duty_cycle_case(rise_delay, fall_delay):
    t = np.arange(0, 20e-9, 1e-12)
    edges = [2e-9 + k * 2 * UI + (UI if k % 3 == 0 else 0.0) for k in range(14)]
    edges = sorted(set(edges))
    pad = delayed_square(t, edges, 0.0, 0.0, 0.0, 1.2)
    out = delayed_square(t, edges, rise_delay, fall_delay, -1.2, 1.2)
    return t, pad, out


@pytest.mark.parametrize("rise, fall, expected", [(460e-12, 440e-12, 20e-12),
                                                  (440e-12, 460e-12, -20e-12),
                                                  (700e-12, 600e-12, 100e-12)])
def test_receiver_duty_cycle_known_answers(rise, fall, expected):
    t, pad, out = duty_cycle_case(rise, fall)
    assert lane_measure.receiver_duty_cycle(t, pad, out, 1.2, 1e-9, 15e-9) == pytest.approx(expected, abs=1.5e-12)


def test_receiver_duty_cycle_takes_pad_edges_in_the_window_alone():
    t, pad, out = duty_cycle_case(460e-12, 440e-12)
    late = t > 12e-9
    out = np.where(late, -1.2, out)
    with pytest.raises(MeasureError, match="has no output edge after it"):
        lane_measure.receiver_duty_cycle(t, pad, out, 1.2, 1e-9, 15e-9)
    assert lane_measure.receiver_duty_cycle(t, pad, out, 1.2, 1e-9, 11e-9) == pytest.approx(20e-12, abs=1.5e-12)


def test_receiver_duty_cycle_refuses_a_late_output():
    t, pad, out = duty_cycle_case(1100e-12, 1050e-12)
    with pytest.raises(MeasureError, match="past the"):
        lane_measure.receiver_duty_cycle(t, pad, out, 1.2, 1e-9, 15e-9)


def test_receiver_duty_cycle_refuses_an_empty_window_or_garbled_trace():
    t, pad, out = duty_cycle_case(460e-12, 440e-12)
    with pytest.raises(MeasureError, match="no rising pad edge"):
        lane_measure.receiver_duty_cycle(t, pad, out, 1.2, 18e-9, 19e-9)
    pad[5000] = np.nan
    with pytest.raises(MeasureError):
        lane_measure.receiver_duty_cycle(t, pad, out, 1.2, 1e-9, 15e-9)


DRIVER = {"r_out": 41.0, "r_up": 40.0, "r_down": 42.0, "edge_20_80": 32e-12, "launch0": 8.6e-9}


class FakeCharacterisation:
    """Stands for the characterisation: the parameter file is in place, the driver comes back."""

    def __init__(self, corner, report):
        self.corner = corner

    def run(self):
        return SimpleNamespace(params={}, driver=DRIVER)


@pytest.mark.parametrize("bench, figure", [("model", "model_cpu_s"), ("lane", "lane_cpu_s")])
def test_bench_cpu_counts_its_own_characterisation(monkeypatch, capsys, tmp_path, bench, figure):
    class FakeCorner:
        folder = tmp_path

    passed = {}

    parameters = tmp_path / "model_params.txt"
    parameters.write_text((CASES / "model_params_tt.txt").read_text())
    # bench start, characterisation start and end, bench end
    clock = iter([10.0, 12.0, 262.0, 300.0])
    monkeypatch.setattr(lane.spice_run, "Corner", FakeCorner)
    monkeypatch.setattr(lane, "built_binary", lambda: "byte_bench")
    monkeypatch.setattr(lane, "cpu_seconds", lambda: next(clock))
    monkeypatch.setattr(lane, "Characterisation", FakeCharacterisation)
    monkeypatch.setattr(lane.model_bench, "model_bench", lambda *args: None)
    def lane_bench(*args):
        passed["driver"] = args[3]
        return Figures()

    monkeypatch.setattr(lane, "lane_bench", lane_bench)
    lane.main(["--bench", bench])
    printed = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(printed["char_cpu_s"]) == pytest.approx(250.0)
    assert "char_reused" not in printed
    assert float(printed[figure]) == pytest.approx(290.0)
    assert passed.get("driver") is (DRIVER if bench == "lane" else None)


def test_bench_refuses_a_garbled_parameter_file(monkeypatch, tmp_path):
    class FakeCorner:
        folder = tmp_path

    parameters = tmp_path / "model_params.txt"
    parameters.write_text((CASES / "model_bad_number.txt").read_text())
    monkeypatch.setattr(lane.spice_run, "Corner", FakeCorner)
    monkeypatch.setattr(lane, "built_binary", lambda: "byte_bench")
    monkeypatch.setattr(lane, "Characterisation", FakeCharacterisation)
    with pytest.raises(lane.model_bench.ModelBenchError):
        lane.main(["--bench", "model"])

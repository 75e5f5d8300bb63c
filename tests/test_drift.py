"""Tests of the drift bench's margin, highest-code rule and corner handling."""

import sys
from pathlib import Path
from types import SimpleNamespace

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "bench"))

import drift  # noqa: E402
import spice_run  # noqa: E402
from measure.drift import (closed_runs, highest_choice, highest_trained, read_byte_pass_map,  # noqa: E402
                           sampling_margin, training_choice)
from measure import MeasureError  # noqa: E402

PS = 1e-12
UI = 500 * PS


# Sampling margin

def test_margin_to_the_nearer_edge():
    # eye from 50 to 450 ps, decisions 30 ps late and 50 ps early
    instants = np.array([280, 700, 1280]) * PS
    assert sampling_margin(instants, 250 * PS, 400 * PS, UI) == pytest.approx(150 * PS)


@pytest.mark.parametrize("instants", [[280, 330, 240], [330, 280, 240], [240, 280, 330]])
def test_margin_takes_the_worst_instant_in_any_order(instants):
    margin = sampling_margin(np.array(instants) * PS, 250 * PS, 400 * PS, UI)
    assert margin == pytest.approx(120 * PS)


def test_margin_across_the_ui_boundary():
    # centre at 10 ps, a decision at 490 ps is 20 ps early
    assert sampling_margin([990 * PS], 10 * PS, 300 * PS, UI) == pytest.approx(130 * PS)


def test_decision_outside_the_eye_is_negative():
    assert sampling_margin([480 * PS], 250 * PS, 400 * PS, UI) == pytest.approx(-30 * PS)


@pytest.mark.parametrize("instants, width", [([], 400 * PS), ([float("nan")], 400 * PS),
                                             ([280 * PS], 0.0), ([280 * PS], 600 * PS)])
def test_garbled_margin_inputs_fail(instants, width):
    with pytest.raises(MeasureError):
        sampling_margin(instants, 250 * PS, width, UI)


# Training's choice

def runs_map(runs, codes=128):
    passes = np.zeros(codes, dtype=bool)
    for first, length in runs:
        passes[first:first + length] = True
    return passes


def test_choice_of_the_logic_document():
    passes = runs_map([(20, 21), (60, 23), (100, 21)])
    assert closed_runs(passes) == [(20, 21), (60, 23), (100, 21)]
    assert training_choice(passes) == 30


@pytest.mark.parametrize("runs, centre", [([(5, 10), (40, 14)], 46), ([(5, 14), (40, 10)], 11),
                                          ([(5, 12), (40, 14)], 10), ([(3, 4)], 4)])
def test_choice_keeps_the_lowest_near_longest_run(runs, centre):
    assert training_choice(runs_map(runs)) == centre


def test_runs_at_the_ends_are_open():
    passes = runs_map([(0, 20), (108, 20)])
    assert closed_runs(passes) == []
    assert training_choice(passes) is None


# Highest code over the byte skew

def test_highest_code_of_a_uniform_line():
    passes, settings = read_byte_pass_map(CASES / "pass_map_drift.txt")
    assert training_choice(passes) == settings["centre"] == 14
    delays = np.arange(128) * 20 * PS
    code, skew = highest_choice(passes, delays, settings["eye_start"], settings["eye_codes"], UI)
    # the run touching code 0 is dropped and the next one starts a whole UI later
    assert code == 34
    moved = np.mod(delays - (90 * PS + skew * UI), UI) < 400 * PS
    assert training_choice(moved) == 34


def test_highest_code_of_a_narrower_eye():
    delays = np.arange(128) * 20 * PS
    passes = np.mod(delays - 100 * PS, UI) < 300 * PS
    first, length = closed_runs(passes)[0]
    code, _ = highest_choice(passes, delays, first, length, UI)
    assert code == 32


def test_delays_that_do_not_rise_fail():
    passes, settings = read_byte_pass_map(CASES / "pass_map_drift.txt")
    delays = np.arange(128) * 20 * PS
    delays[70] = delays[69]
    with pytest.raises(MeasureError, match="rise"):
        highest_choice(passes, delays, settings["eye_start"], settings["eye_codes"], UI)
    with pytest.raises(MeasureError, match="127 strobe delays"):
        highest_choice(passes, delays[:127], settings["eye_start"], settings["eye_codes"], UI)
    with pytest.raises(MeasureError, match="closed passing run"):
        highest_choice(passes, np.arange(128) * 20 * PS, 4, 20, UI)


@pytest.mark.parametrize("trainings", [
    [(0.40, 33, 0.0, -0.06), (0.44, 34, 0.002, -0.061), (0.42, 34, 0.02, -0.04)],
    [(0.42, 34, 0.02, -0.04), (0.44, 34, 0.002, -0.061), (0.40, 33, 0.0, -0.06)],
])
def test_highest_training_takes_the_best_centred_skew(trainings):
    assert highest_trained(trainings) == (34, 0.42)


def test_garbled_trainings_fail():
    with pytest.raises(MeasureError):
        highest_trained([])
    with pytest.raises(MeasureError):
        highest_trained([(0.1, 30, float("nan"), 0.0)])


# Pass map files

def test_garbled_pass_map_fails(tmp_path):
    text = (CASES / "pass_map_drift.txt").read_text()
    for broken, message in ((text.replace("\n7 1 1 1", "\n7 1 x 1"), "line"),
                            (text.replace("\n9 1 1 1 1 1 1 1 1 1", "\n9 1 1 1 1 1 1 1 0 1"), "AND"),
                            (text.replace("centre 14\n", ""), "centre")):
        path = tmp_path / "broken.txt"
        path.write_text(broken)
        with pytest.raises(MeasureError, match=message):
            read_byte_pass_map(path)


# Corners and strobe clocks

def test_other_supply_end():
    assert drift.other_end(1.14) == 1.26
    assert drift.other_end(1.26) == 1.14
    with pytest.raises(ValueError):
        drift.other_end(1.2)


def corner(tmp_path, header_text):
    header = tmp_path / "header.spice"
    header.write_text(header_text)
    return SimpleNamespace(name="ss_hot_low", process="ss", temp=125.0, vdd=1.14, seed="",
                           header=header, netlist=tmp_path / "cells.spice", folder=tmp_path)


def test_corner_at_the_other_supply(tmp_path):
    base = corner(tmp_path, "* ss_hot_low\n.lib models.lib mos_ss\n.temp 125\n.param vdd=1.14\n")
    moved = drift.corner_at(base, 1.26, tmp_path / "high")
    assert moved.vdd == 1.26 and moved.name == "ss 125 C 1.26 V"
    assert moved.header.read_text().splitlines()[-1] == ".param vdd=1.26"
    assert ".lib models.lib mos_ss" in moved.header.read_text()
    assert base.vdd == 1.14 and base.header != moved.header


@pytest.mark.parametrize("text", ["* tt\n.temp 27\n", ".param vdd=1.14\n.param vdd=1.14\n",
                                  ".param vdd=1.14 vddio=2.5\n"])
def test_header_without_one_plain_vdd_line_fails(tmp_path, text):
    with pytest.raises(spice_run.SimulationError, match="vdd"):
        drift.corner_at(corner(tmp_path, text), 1.26, tmp_path / "high")


@pytest.mark.parametrize("skew, delay", [(0.0, "730p"), (0.464, "498p"), (-0.5, "980p")])
def test_strobe_clocks_move_against_the_data(skew, delay):
    lines = drift.strobe_include(skew)
    assert f"pulse(0 {{vsupply}} {delay} 40p 40p 460p 1n)" in lines[1]
    assert f"pulse({{vsupply}} 0 {delay} 40p 40p 460p 1n)" in lines[3]


def test_skews_fold_into_one_ui():
    assert drift.wrapped_skew(0.6) == pytest.approx(-0.4)
    assert drift.wrapped_skew(-0.5) == pytest.approx(-0.5)


# Whole-bit slips

@pytest.mark.parametrize("expected, measured, slip", [(0.05, -0.1, 0), (0.7, -0.3, 1), (-0.62, 0.4, -1),
                                                     (1.3, 0.25, 1)])
def test_slip_brings_the_offset_nearest_the_expected(expected, measured, slip):
    from measure.drift import bit_slip
    assert bit_slip(expected, measured) == slip


def test_slip_outside_one_ui_fails():
    from measure.drift import bit_slip
    with pytest.raises(MeasureError):
        bit_slip(0.2, 0.6)
    with pytest.raises(MeasureError):
        bit_slip(float("nan"), 0.1)


def test_margin_of_a_slipped_sampler():
    # 30 ps early in the next bit's eye is 470 ps late in its own
    margin = sampling_margin([220 * PS], 250 * PS, 400 * PS, UI, slip=1)
    assert margin == pytest.approx(-270 * PS)
    with pytest.raises(MeasureError):
        sampling_margin([220 * PS], 250 * PS, 400 * PS, UI, slip=0.5)


def test_expected_offsets_follow_the_strobe_against_the_data():
    training = SimpleNamespace(figures=["dqs_tx_offset_ps = 10", "rx_delay_rise_ps = 200",
                                        "rx_delay_fall_ps = 220"])
    lane = SimpleNamespace(figures=["dqs_tx_offset_ps = 15", "rx_delay_rise_ps = 180",
                                    "rx_delay_fall_ps = 190"])
    # strobe 5 ps later at launch and 100 ps shorter in its path, data 25 ps earlier
    expected = drift.expected_offsets(training, lane, {"even": 0.02, "odd": -0.04},
                                      {"even": -100.0, "odd": -90.0})
    assert expected["even"] == pytest.approx(0.02 + (5 - 100 + 25) / 500)
    assert expected["odd"] == pytest.approx(-0.04 + (5 - 90 + 25) / 500)


def test_missing_characterisation_figure_fails():
    with pytest.raises(MeasureError, match="rx_delay_rise_ps"):
        drift.char_figure(SimpleNamespace(figures=["dqs_tx_offset_ps = 1"]), "rx_delay_rise_ps")
    with pytest.raises(MeasureError, match="not a number"):
        drift.char_figure(SimpleNamespace(figures=["rx_delay_rise_ps = x"]), "rx_delay_rise_ps")


def test_slipped_instants_across_the_boundary_stay_together():
    # decisions at 480 and 500 ps, 230 and 250 ps late in the next bit's eye, so 270 and 250 ps
    # early in their own
    instants = np.array([480, 1500]) * PS
    margin = sampling_margin(instants, 250 * PS, 400 * PS, UI, slip=-1)
    assert margin == pytest.approx(200 * PS - 270 * PS)

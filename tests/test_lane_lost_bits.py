import sys
from pathlib import Path

import numpy as np
import pytest

TESTS = Path(__file__).resolve().parent
sys.path.insert(0, str(TESTS.parent / "bench"))
sys.path.insert(0, str(TESTS))

import lane  # noqa: E402
from measure import lane as lane_measure  # noqa: E402
import lane_waves  # noqa: E402
from measure import MeasureError, Waves, eye_width  # noqa: E402

UI = lane.UI


def figures_of(run, waves=None):
    return lane_measure.lane_figures(waves or run.waves, run.driver, run.sent, lane_waves.VDD, lane_waves.DECISION)


def transitions(sent, first, count):
    return int(np.count_nonzero(sent[first + 1:first + count] != sent[first:first + count - 1]))


@pytest.fixture(scope="module")
def clean():
    return lane_waves.build()


@pytest.fixture(scope="module")
def clean_figures(clean):
    return figures_of(clean)


def test_a_clean_lane_prints_every_figure(clean, clean_figures):
    figures = clean_figures
    first, count = clean.window
    assert figures.failures == {} and figures.notes == []
    assert list(figures)[:2] == ["prbs_errors", "bits_compared"]
    assert (figures["prbs_errors"], figures["bits_compared"]) == (0, 127)
    assert figures["prbs_lag"] == figures["prbs_designed_lag"] == -first
    assert figures["rx_arrival_ps"] == pytest.approx(lane_waves.ARRIVAL * 1e12, abs=0.5)
    assert figures["rx_crossings"] == figures["sent_transitions"] == transitions(clean.sent, first, count)
    assert figures["rx_crossing_faults"] == 0
    assert figures["eye_width_ui"] == pytest.approx(1 - 2 * lane_waves.SKEW / UI, abs=0.004)
    assert figures["sampling_even_ui"] == pytest.approx(lane_waves.EVEN_LATE / UI, abs=0.004)
    assert figures["sampling_odd_ui"] == pytest.approx(lane_waves.ODD_LATE / UI, abs=0.004)
    assert figures["rx_duty_cycle_error_ps"] == pytest.approx(-2 * lane_waves.SKEW * 1e12, abs=1)
    assert figures["energy_pj_per_bit"] == pytest.approx(5 * lane_waves.VDD * lane_waves.CURRENT * UI * 1e12)
    assert figures["vddr_droop_mv"] == pytest.approx(5, abs=0.02)
    assert figures["vref_deviation_mv"] == pytest.approx(2)


def test_the_designed_lag_follows_the_words_sources(clean, clean_figures):
    received = lane_measure.received_bits(clean.waves, lane_waves.VDD)
    np.testing.assert_array_equal(received.bits[-127:], clean.sent[clean.sources[-127:]])
    assert clean_figures["prbs_designed_lag"] == -int(clean.sources[-127])


@pytest.fixture(scope="module")
def dropped():
    run = lane_waves.build(dropped=5)
    return run, figures_of(run)


def test_dropped_bits_count_as_errors_and_lost_crossings(dropped):
    run, figures = dropped
    first, count = run.window
    assert list(figures)[:2] == ["prbs_errors", "bits_compared"]
    assert (figures["prbs_errors"], figures["bits_compared"]) == (5, 127)
    assert figures["prbs_lag"] == figures["prbs_designed_lag"] == -first
    assert figures["sent_transitions"] == transitions(run.sent, first, count)
    assert figures["rx_crossings"] == figures["sent_transitions"] - 10
    assert figures["rx_crossing_faults"] == 10


def test_dropped_bits_close_the_eye(dropped):
    run, figures = dropped
    assert figures["eye_width_ui"] == 0
    assert "10 of 126 boundaries" in figures.notes[0]
    for side in ("even", "odd"):
        assert "no phase decides" in figures.failures[f"sampling_{side}_ui"]

    # the span between crossings still looks wide open
    t0 = run.driver["launch0"] - figures["prbs_lag"] * UI
    data = run.waves.vector("v(xrxv.rxp)") - run.waves.vector("v(xrxv.rxn)")
    gaps = eye_width(run.waves.time, data, UI, 0.0, t0, t0 + 127 * UI + lane_measure.RX_WINDOW)
    assert gaps.width / UI > 0.9


def test_dropped_bits_leave_the_other_figures(dropped, clean_figures):
    _, figures = dropped
    for name in ("pad_eye_height_mv", "pad_eye_width_ui", "energy_pj_per_bit", "vddr_v",
                 "vddr_droop_mv", "vref_deviation_mv", "pass_gate_v"):
        assert figures[name] == pytest.approx(clean_figures[name])
    assert set(figures.failures) == {"sampling_even_ui", "sampling_odd_ui", "rx_duty_cycle_error_ps"}


@pytest.mark.parametrize("slip", [1, -1])
def test_a_one_bit_latency_change_shows_as_errors(clean, slip):
    run = lane_waves.build(slip=slip)
    figures = figures_of(run)
    first, count = run.window
    assert figures["prbs_designed_lag"] == -first
    assert figures["prbs_lag"] == -first - slip
    assert figures["prbs_lag_errors"] == 0
    shifted = run.sent[first + slip:first + slip + count] != run.sent[first:first + count]
    assert figures["prbs_errors"] == np.count_nonzero(shifted)
    assert figures["prbs_errors"] > 60
    assert figures["eye_width_ui"] == pytest.approx(0.92, abs=0.004)


def test_a_late_edge_at_the_end_takes_only_its_own_figures(clean):
    first, count = clean.window
    sent = clean.sent
    late = max(k for k in range(first + 1, first + count - 2)
               if sent[k] != sent[k - 1] and sent[k] == sent[k + 1] == sent[k + 2])
    assert late > first + count - 20
    run = lane_waves.build(late={late: 1.4 * UI})
    figures = figures_of(run)
    assert (figures["prbs_errors"], figures["bits_compared"]) == (1, 127)
    assert figures["prbs_lag"] == figures["prbs_designed_lag"] == -first
    assert figures["rx_crossings"] == figures["sent_transitions"]
    assert figures["rx_crossing_faults"] == 2
    assert figures["eye_width_ui"] == 0
    assert "past the 1000 ps" in figures.failures["rx_duty_cycle_error_ps"]
    assert figures["pad_eye_height_mv"] == pytest.approx(1200, abs=1)
    with pytest.raises(MeasureError, match="rx_duty_cycle_error_ps"):
        lane.unmeasured(figures)


def without(waves, name):
    return Waves(waves.time, {key: value for key, value in waves.vectors.items() if key != name})


def test_a_missing_supply_vector_takes_only_its_figure(clean, clean_figures):
    figures = figures_of(clean, without(clean.waves, "v(xreg.pg)"))
    assert set(figures.failures) == {"pass_gate_v"}
    assert "v(xreg.pg)" in figures.failures["pass_gate_v"]
    assert figures["prbs_errors"] == 0 and figures["eye_width_ui"] == clean_figures["eye_width_ui"]


def test_a_missing_word_clock_fails_the_comparison(clean):
    figures = figures_of(clean, without(clean.waves, "v(clk4)"))
    for name in ("prbs_errors", "bits_compared", "prbs_lag", "prbs_designed_lag", "eye_width_ui"):
        assert name not in figures
    assert "v(clk4)" in figures.failures["prbs_errors"]
    with pytest.raises(MeasureError, match="prbs_errors was not measured"):
        figures["prbs_errors"]


def test_a_garbled_receiver_output_fails_its_figures(clean):
    vectors = dict(clean.waves.vectors)
    vectors["v(xrxv.rxp)"] = vectors["v(xrxv.rxp)"].copy()
    vectors["v(xrxv.rxp)"][len(clean.waves.time) // 2] = np.nan
    figures = figures_of(clean, Waves(clean.waves.time, vectors))
    for name in ("prbs_errors", "prbs_designed_lag", "rx_crossings", "eye_width_ui", "sampling_even_ui"):
        assert "NaN" in figures.failures[name] or "not measured" in figures.failures[name]
    assert figures["prbs_lag_errors"] == 0
    assert figures["pad_eye_height_mv"] == pytest.approx(1200, abs=1)


def test_the_bench_prints_what_it_measured_and_then_fails(capsys, dropped):
    _, figures = dropped
    lane.report_figures(figures)
    printed = capsys.readouterr()
    names = [line.split(" = ")[0] for line in printed.out.splitlines()]
    assert names[:2] == ["prbs_errors", "bits_compared"]
    assert "prbs_errors = 5" in printed.out and "eye_width_ui = 0" in printed.out
    assert "sampling_even_ui" not in printed.out
    assert "eye_width_ui: 10 of 126 boundaries" in printed.err
    with pytest.raises(SystemExit) as stop:
        lane.run_bench(lambda: lane.unmeasured(figures), "lane.py")
    assert stop.value.code == 1
    message = capsys.readouterr().err
    assert message.startswith("lane.py failed: figures not measured: sampling_even_ui (no phase decides")
    assert "; sampling_odd_ui (" in message and "; rx_duty_cycle_error_ps (a rising output edge" in message


@pytest.mark.parametrize("hold", [0.0, 150e-12])
def test_a_load_just_after_a_shift_takes_the_framing_that_fits(hold):
    run = lane_waves.build(load_after=100e-12, hold=hold)
    figures = figures_of(run)
    first, _ = run.window
    assert figures["prbs_errors"] == 0
    assert figures["prbs_designed_lag"] == figures["prbs_lag"] == -first
    assert "clk4 rises 100 ps after a clke edge" in figures.notes[0]
    assert f"fit {-first}" in figures.notes[0]


def test_a_slip_just_after_a_shift_still_shows():
    run = lane_waves.build(load_after=100e-12, slip=1)
    figures = figures_of(run)
    assert figures["prbs_errors"] > 60
    assert abs(figures["prbs_lag"] - figures["prbs_designed_lag"]) in (1, 3)

"""Tests of the characterisation's measurements and of the model parameter file."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

from measure import characterisation as cm  # noqa: E402
from characterise import ramp_points  # noqa: E402
from measure import MeasureError  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases"
PS = 1e-12
NS = 1e-9
DT = 15.625e-12


def exponential(start, tau, stop, height=1.0, step=1 * PS, base=0.0):
    t = np.arange(0.0, stop, step)
    v = base + np.where(t > start, height * (1 - np.exp(-(t - start) / tau)), 0.0)
    return t, v


# Responses on the model grid

def test_sampled_response_of_an_rc_step():
    t, v = exponential(1 * NS, 50 * PS, 4 * NS, height=1.1, base=0.05)
    level = cm.level_at(t, v, 1 * NS, 50 * PS)
    assert level == pytest.approx(0.05)
    response = cm.sampled_response(t, v, 1 * NS, DT, 128, level)
    k = np.arange(128)
    np.testing.assert_allclose(response, 1.1 * (1 - np.exp(-k * DT / (50 * PS))), atol=2e-3)


def test_sampled_response_off_the_trace_fails():
    t, v = exponential(1 * NS, 50 * PS, 2 * NS)
    with pytest.raises(MeasureError, match="runs off"):
        cm.sampled_response(t, v, 1 * NS, DT, 128, 0.0)
    with pytest.raises(MeasureError):
        cm.level_at(t, v, 0.01 * NS, 50 * PS)


def test_sampled_response_rejects_nan():
    t, v = exponential(1 * NS, 50 * PS, 4 * NS)
    v[2000] = np.nan
    with pytest.raises(MeasureError, match="NaN"):
        cm.sampled_response(t, v, 1 * NS, DT, 128, 0.0)


@pytest.mark.parametrize("tau", [40 * PS, 80 * PS])
def test_settling_time_of_an_exponential(tau):
    k = np.arange(256)
    response = 1 - np.exp(-k * DT / tau)
    expected = tau * np.log(1 / 2e-3)
    assert cm.settling_time(response, DT, 2e-3) == pytest.approx(expected, abs=DT)


def test_slowest_settling_in_both_orders():
    k = np.arange(256)
    fast = 1 - np.exp(-k * DT / (40 * PS))
    slow = -(1 - np.exp(-k * DT / (120 * PS)))
    time_a, index_a = cm.slowest_settling([fast, slow], DT, 2e-3)
    time_b, index_b = cm.slowest_settling([slow, fast], DT, 2e-3)
    assert time_a == time_b == pytest.approx(120 * PS * np.log(1 / 2e-3), abs=DT)
    assert (index_a, index_b) == (1, 0)


def test_ramp_points_alternate_from_the_initial_level():
    points = ramp_points([(1e-9, 0.2e-9), (3e-9, 0.1e-9)], 0.1, 1.1, 0.1)
    expected = [(0.0, 0.1), (0.9e-9, 0.1), (1.1e-9, 1.1), (2.95e-9, 1.1), (3.05e-9, 0.1)]
    np.testing.assert_allclose(points, expected, rtol=0, atol=1e-21)


# Slopes and delays

@pytest.mark.parametrize("edge, sign", [("rising", 1), ("falling", -1)])
def test_slope_at_a_ramp(edge, sign):
    t = np.arange(0.0, 2 * NS, 1 * PS)
    v = np.clip(0.6 + sign * 12e9 * (t - 1 * NS), 0.0, 1.2)
    slope, when = cm.slope_at(t, v, 0.6, edge)
    assert slope == pytest.approx(sign * 12e9, rel=1e-6)
    assert when == pytest.approx(1 * NS, abs=0.1 * PS)


def test_slope_takes_the_crossing_after_the_given_time():
    t = np.arange(0.0, 4 * NS, 1 * PS)
    v = np.where(t < 2 * NS, np.clip(0.6 + 6e9 * (t - 1 * NS), 0, 1.2),
                 np.clip(0.6 - 3e9 * (t - 3 * NS), 0, 1.2))
    v = np.where(t < 2 * NS, v, np.where(t < 2.5 * NS, 1.2, v))
    slope, when = cm.slope_at(t, v, 0.6, "falling", after=2 * NS)
    assert slope == pytest.approx(-3e9, rel=1e-6)
    assert when == pytest.approx(3 * NS, abs=0.1 * PS)
    with pytest.raises(MeasureError, match="no rising"):
        cm.slope_at(t, v, 0.6, "rising", after=2 * NS)


def test_delays_after_pairs_the_next_event():
    starts = np.array([1.0, 2.0, 3.0]) * NS
    ends = np.array([0.5, 1.12, 2.15, 3.09]) * NS
    np.testing.assert_allclose(cm.delays_after(starts, ends, 200 * PS), [120 * PS, 150 * PS, 90 * PS],
                               atol=1e-18)
    with pytest.raises(MeasureError, match="more than"):
        cm.delays_after(starts, ends, 100 * PS)
    with pytest.raises(MeasureError, match="no end event"):
        cm.delays_after(starts, ends[:3], 200 * PS)


def test_delays_before_pairs_the_last_start():
    starts = np.array([1.0, 2.0, 3.0]) * NS
    ends = np.array([1.2, 3.25]) * NS
    np.testing.assert_allclose(cm.delays_before(starts, ends, 0.5 * NS), [200 * PS, 250 * PS],
                               atol=1e-18)
    with pytest.raises(MeasureError, match="no start event"):
        cm.delays_before(starts, np.array([0.9 * NS]), 0.5 * NS)
    with pytest.raises(MeasureError, match="no start within"):
        cm.delays_before(starts, np.array([3.7 * NS]), 0.5 * NS)


def test_droop_peak_and_mean_of_a_dip():
    t = np.arange(0.0, 4 * NS, 1 * PS)
    v = 1.0 - 0.03 * np.clip((t - 2 * NS) / (100 * PS), 0, 1)
    peak, mean = cm.droop(t, v, 1.9 * NS, 2 * NS, 500 * PS)
    assert peak == pytest.approx(0.03, abs=1e-6)
    assert mean == pytest.approx(0.03 * (1 - 0.5 * 100 / 500), abs=2e-4)
    with pytest.raises(MeasureError, match="runs off"):
        cm.droop(t, v, 1.9 * NS, 3.8 * NS, 500 * PS)


# Sampler decision

@pytest.mark.parametrize("instant", [37 * PS, -21 * PS])
def test_decision_instant_of_an_ideal_sampler(instant):
    offsets = np.arange(-60, 161, 5) * PS
    took_new = offsets < instant
    assert cm.decision_instant(offsets, took_new) == pytest.approx(instant, abs=2.5 * PS)


def test_decision_instant_needs_a_monotonic_bracketed_sweep():
    offsets = np.arange(0, 50, 5) * PS
    with pytest.raises(MeasureError, match="bracket"):
        cm.decision_instant(offsets, np.ones(10, dtype=bool))
    with pytest.raises(MeasureError, match="bracket"):
        cm.decision_instant(offsets, offsets > 20 * PS)
    with pytest.raises(MeasureError, match="monotonic"):
        cm.decision_instant(offsets, np.array([1, 1, 1, 0, 1, 0, 0, 0, 0, 0], dtype=bool))
    with pytest.raises(MeasureError, match="rise"):
        cm.decision_instant(offsets[::-1], offsets[::-1] < 20 * PS)


@pytest.mark.parametrize("decisions, instant", [
    ([1, 1, 1, 0, 1, 0, 0, 0], 42.25 * PS),
    ([1, 1, 1, 1, 0, 1, 0, 0], 42.75 * PS),
    ([1, 1, 1, 0, 0, 0, 0, 0], 41.75 * PS),
])
def test_decision_instant_near_balance(decisions, instant):
    """A flip within the metastable span at a 0.5 ps step: midpoint of the first old and the last new."""
    offsets = (40.5 + 0.5 * np.arange(8)) * PS
    took_new = np.array(decisions, dtype=bool)
    assert cm.decision_instant(offsets, took_new, metastable=1 * PS) == pytest.approx(instant, abs=1e-15)


def test_decision_instant_takes_two_measured_steps_of_scatter():
    """Measured offsets of a planned 0.5 ps step, with the sf_hot pattern: old, old, new, old."""
    import characterise
    offsets = np.array([41.40, 41.87, 42.38, 42.89, 43.40, 43.91, 44.42]) * PS
    took_new = np.array([1, 1, 0, 0, 1, 0, 0], dtype=bool)
    instant = cm.decision_instant(offsets, took_new, metastable=characterise.METASTABLE)
    assert instant == pytest.approx(42.89 * PS, abs=1e-15)
    # three steps apart is past the metastable span
    with pytest.raises(MeasureError, match="monotonic"):
        cm.decision_instant(offsets, np.array([1, 1, 0, 0, 0, 1, 0], dtype=bool),
                            metastable=characterise.METASTABLE)


def test_decision_instant_fails_beyond_the_metastable_span():
    offsets = (40.5 + 0.5 * np.arange(8)) * PS
    with pytest.raises(MeasureError, match="monotonic"):
        cm.decision_instant(offsets, np.array([1, 1, 0, 0, 0, 1, 0, 0], dtype=bool), metastable=1 * PS)


def ideal_sampler_run(offsets, instant, vdd=1.2, period=1 * NS, start=1 * NS, step=1 * PS):
    """Clock, differential data and q of an ideal sampler that takes data `instant` after its clock."""
    cycles = offsets.size
    t = np.arange(0.0, start + (cycles + 1) * period, step)
    phase = np.mod(t - start, period)
    clock = np.where((t >= start) & (phase < period / 2), vdd, 0.0)
    edges = start + period * np.arange(cycles) + offsets
    level = np.searchsorted(edges, t) % 2
    data = np.where(level == 1, vdd, -vdd)
    q = np.zeros_like(t)
    bit = 0.0
    for n in range(cycles):
        clock_edge = start + n * period
        bit = vdd if np.interp(clock_edge + instant, t, data) > 0 else 0.0
        q[t >= clock_edge + 0.2 * period] = bit
    return t, clock, data, q


def test_sampler_decisions_recover_the_instant():
    offsets = np.repeat(np.arange(-40, 121, 4) * PS, 2) + 0.5 * PS
    t, clock, data, q = ideal_sampler_run(offsets, 42 * PS)
    measured, took_new = cm.sampler_decisions(t, clock, data, q, 1.2, offsets.size, 0.8 * NS)
    np.testing.assert_allclose(measured, offsets, atol=1 * PS)
    for sub in (slice(0, None, 2), slice(1, None, 2)):
        assert cm.decision_instant(measured[sub], took_new[sub]) == pytest.approx(42 * PS, abs=2.5 * PS)


def test_sampler_decisions_fail_on_a_missing_edge():
    offsets = np.repeat(np.arange(-40, 121, 4) * PS, 2) + 0.5 * PS
    t, clock, data, q = ideal_sampler_run(offsets, 42 * PS)
    with pytest.raises(MeasureError, match="data edges"):
        cm.sampler_decisions(t, clock, data, q, 1.2, offsets.size + 1, 0.8 * NS)
    with pytest.raises(MeasureError, match="alternate"):
        cm.sampler_decisions(t, clock, -data, q, 1.2, offsets.size, 0.8 * NS)


# VDDR settling

def test_settle_time_of_an_exponential_start():
    t, v = exponential(1 * NS, 100 * NS, 3000 * NS, height=1.0, step=0.5 * NS)
    settle, final = cm.settle_time(t, v, 1 * NS, 2e-3, 300 * NS)
    assert final == pytest.approx(1.0, abs=1e-4)
    assert settle == pytest.approx(100 * NS * np.log(1 / 2e-3), abs=2 * NS)


def test_settle_time_fails_when_still_moving():
    t, v = exponential(1 * NS, 1000 * NS, 3000 * NS, step=0.5 * NS)
    with pytest.raises(MeasureError, match="still moving"):
        cm.settle_time(t, v, 1 * NS, 2e-3, 300 * NS)


def kicked_start(flip, stop=500 * NS):
    """VDDR coming up to 1 V (20 ns), then at `flip` a 3.8 mV kick (10 ns) onto a level 1.3 mV higher."""
    t = np.arange(0.0, stop, 0.5 * NS)
    v = np.where(t > 5 * NS, 1.0 - 0.1 * np.exp(-(t - 5 * NS) / (20 * NS)), 0.9)
    after = t > flip
    v[after] += 1.3e-3 + 3.8e-3 * np.exp(-(t[after] - flip) / (10 * NS))
    return t, v


def test_settle_time_starts_the_tail_after_a_late_flip():
    t, v = kicked_start(380 * NS)
    with pytest.raises(MeasureError, match="still moving"):
        cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS)
    settle, final = cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [380 * NS], 50 * NS, 50 * NS)
    assert final == pytest.approx(1.0013, abs=0.05e-3)
    assert settle == pytest.approx(380 * NS + 10 * NS * np.log(3.8 / 2.0) - 5 * NS, abs=1 * NS)


def test_settle_time_takes_the_last_flip_in_either_order():
    t, v = kicked_start(380 * NS)
    first = cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [100 * NS, 380 * NS], 50 * NS, 50 * NS)
    second = cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [380 * NS, 100 * NS], 50 * NS, 50 * NS)
    assert first == second


def test_settle_time_ignores_an_early_flip():
    t, v = kicked_start(150 * NS)
    settle, final = cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [150 * NS], 50 * NS, 50 * NS)
    assert final == pytest.approx(1.0013, abs=0.05e-3)
    assert settle == pytest.approx(150 * NS + 10 * NS * np.log(3.8 / 2.0) - 5 * NS, abs=1 * NS)


def test_settle_time_fails_on_a_flip_too_late_for_its_tail():
    t, v = kicked_start(470 * NS)
    with pytest.raises(MeasureError, match="too late"):
        cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [470 * NS], 50 * NS, 50 * NS)
    with pytest.raises(MeasureError, match="too late"):
        cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [400 * NS])


def test_settle_time_refuses_a_garbled_or_empty_trace():
    t, v = kicked_start(380 * NS)
    v[300] = np.nan
    with pytest.raises(MeasureError):
        cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS)
    with pytest.raises(MeasureError):
        cm.settle_time(np.array([]), np.array([]), 5 * NS, 2e-3, 150 * NS)
    t, v = kicked_start(380 * NS)
    with pytest.raises(MeasureError, match="NaN"):
        cm.settle_time(t, v, 5 * NS, 2e-3, 150 * NS, [np.nan], 50 * NS, 50 * NS)


def flipping_output(t, flip, vdd=1.2):
    """A receiver output at +vdd that flips to -vdd at `flip`, with noise smaller than the band."""
    out = np.where(t < flip, vdd, -vdd)
    return out + 0.02 * np.sin(t / (3 * NS))


def test_state_flips_of_two_outputs_in_time_order():
    t = np.arange(0.0, 500 * NS, 0.5 * NS)
    early, late = flipping_output(t, 200 * NS), flipping_output(t, 380 * NS)
    for outputs in ([early, late], [late, early]):
        flips = cm.state_flips(t, outputs, 5 * NS, 500 * NS, 0.12)
        assert flips == pytest.approx([200 * NS, 380 * NS], abs=0.5 * NS)
    assert cm.state_flips(t, [early, late], 5 * NS, 300 * NS, 0.12) == pytest.approx([200 * NS], abs=0.5 * NS)
    assert cm.state_flips(t, [np.full(t.size, 1.2)], 5 * NS, 500 * NS, 0.12).size == 0


def test_state_flips_refuse_a_garbled_or_missing_output():
    t = np.arange(0.0, 500 * NS, 0.5 * NS)
    broken = flipping_output(t, 200 * NS)
    broken[10] = np.nan
    with pytest.raises(MeasureError):
        cm.state_flips(t, [broken], 5 * NS, 500 * NS, 0.12)
    with pytest.raises(MeasureError, match="no outputs"):
        cm.state_flips(t, [], 5 * NS, 500 * NS, 0.12)
    with pytest.raises(MeasureError):
        cm.state_flips(t, [flipping_output(t, 200 * NS)[:-5]], 5 * NS, 500 * NS, 0.12)


# Driver output resistance

def test_output_resistance_pulling_up_and_down():
    r_up, r_down = cm.output_resistance(1.2, 15e-3, -12e-3)
    assert (r_up, r_down) == (pytest.approx(40.0), pytest.approx(50.0))


def test_output_resistance_refuses_swapped_signs_or_no_current():
    with pytest.raises(MeasureError, match="signs"):
        cm.output_resistance(1.2, -12e-3, 15e-3)
    with pytest.raises(MeasureError, match="signs"):
        cm.output_resistance(1.2, 15e-3, 12e-3)
    for up, down in ((0.0, -12e-3), (15e-3, np.nan)):
        with pytest.raises(MeasureError):
            cm.output_resistance(1.2, up, down)


# Offset codes

def test_dac_lsb_rejects_a_reversed_or_broken_table():
    steps = np.array([cm.offset_step(code) for code in range(64)])
    table = 0.6 + 2.5e-3 * steps
    assert cm.dac_lsb(table) == pytest.approx(2.5e-3)
    with pytest.raises(MeasureError, match="wrong way"):
        cm.dac_lsb(0.6 - 2.5e-3 * steps)
    broken = table.copy()
    broken[40] = broken[38]
    with pytest.raises(MeasureError, match="monotonic"):
        cm.dac_lsb(broken)
    with pytest.raises(MeasureError):
        cm.dac_lsb(table[:63])


def test_offset_step_sign_and_magnitude():
    assert [cm.offset_step(code) for code in (0, 1, 31, 32, 33, 63)] == [0, -1, -31, 0, 1, 31]
    with pytest.raises(MeasureError):
        cm.offset_step(64)


# Delay code tables

ALTERNATE = np.arange(127) % 2 == 1


def test_sweep_codes_end_on_the_last_code():
    assert cm.sweep_codes(8) == [0, 8, 16, 24, 32, 40, 48, 56, 64, 72, 80, 88, 96, 104, 112, 120, 127]
    assert cm.sweep_codes(1) == list(range(128))
    assert cm.sweep_codes(63) == [0, 63, 126, 127]
    for step in (0, 127, 2.5):
        with pytest.raises(MeasureError, match="step"):
            cm.sweep_codes(step)


def test_thermometer_code_of_mixed_loads_is_none():
    assert cm.thermometer_code([True, True, False, False]) == 2
    assert cm.thermometer_code([False] * 4) == 0
    assert cm.thermometer_code([True, False, True, False]) is None


def test_plan_sweep_measures_every_code_on_both_phases_once_settled():
    codes = cm.sweep_codes(8)
    sets, seen, switches = cm.plan_sweep(ALTERNATE, codes, 3, 2)
    rising, falling = seen[0::2], seen[1::2]
    assert len(seen) == 2 * 37 and sets.shape == (74, 127)
    assert rising[:7] == [None, None, 0, None, 8, None, 16] and falling[:7] == rising[:7]
    assert [code for code in rising if code is not None] == codes + [127, 127]
    assert [code for code in falling if code is not None] == codes + [127, 127]
    assert seen[-6:] == [127] * 6
    for edge, code in enumerate(seen):
        if code is not None:
            assert list(sets[edge]) == [bit < code for bit in range(127)]
            # the edge before a measured one already saw the same loads
            assert np.array_equal(sets[edge - 1], sets[edge])


@pytest.mark.parametrize("inverted", [ALTERNATE, ~ALTERNATE])
def test_plan_sweep_switches_loads_on_only_under_a_low_node(inverted):
    sets, seen, switches = cm.plan_sweep(inverted, cm.sweep_codes(8), 3, 2)
    assert sorted(bit for _, bit in switches) == list(range(127))
    for edge, bit in switches:
        assert inverted[bit] == (edge % 2 == 0)
        assert not sets[edge][bit] and sets[edge + 1][bit]
    assert not np.any(sets[:-1] & ~sets[1:])


def test_plan_sweep_refuses_codes_it_cannot_reach():
    with pytest.raises(MeasureError, match="rise"):
        cm.plan_sweep(ALTERNATE, [0, 16, 8, 127], 3, 2)
    with pytest.raises(MeasureError, match="within"):
        cm.plan_sweep(ALTERNATE, [0, 200], 3, 2)
    # the sweep starts with every load off
    with pytest.raises(MeasureError, match="cannot reach"):
        cm.plan_sweep(ALTERNATE, [2, 8], 3, 2)
    with pytest.raises(MeasureError, match="warmup"):
        cm.plan_sweep(ALTERNATE, [0, 8], 0, 2)


def test_passing_time_adds_the_loads_ahead():
    fractions = np.array([0.25, 0.5, 0.25, 0.5])
    line0, full = 1.0 * NS, 1.4 * NS
    none_on = np.zeros(4, dtype=bool)
    assert cm.passing_time(fractions, none_on, 1, line0, full) == pytest.approx(0.5 * NS)
    assert cm.passing_time(fractions, ~none_on, 1, line0, full) == pytest.approx(0.9 * NS)
    # only the loads at or before the bit's own position count
    assert cm.passing_time(fractions, ~none_on, 0, line0, full) == pytest.approx(0.45 * NS)
    assert cm.passing_time(fractions, np.array([False, True, True, False]), 2, line0, full) == \
        pytest.approx(0.35 * NS)


def test_passing_time_refuses_garbled_inputs():
    fractions = np.array([0.25, 0.5])
    with pytest.raises(MeasureError, match="grow"):
        cm.passing_time(fractions, [True, False], 0, 1.4 * NS, 1.0 * NS)
    with pytest.raises(MeasureError, match="on state"):
        cm.passing_time(fractions, [True], 0, 1.0 * NS, 1.4 * NS)
    with pytest.raises(MeasureError, match="no load"):
        cm.passing_time(fractions, [True, False], 2, 1.0 * NS, 1.4 * NS)
    with pytest.raises(MeasureError, match="NaN"):
        cm.passing_time(np.array([0.25, np.nan]), [True, False], 0, 1.0 * NS, 1.4 * NS)


@pytest.mark.parametrize("order", [1, -1])
def test_repeat_spread_takes_the_widest_repeat(order):
    seen = np.array([0, 8, 0, 8, 16])[::order]
    delays = np.array([1000.0, 1100.0, 1001.0, 1103.0, 1200.0])[::order] * PS
    assert cm.repeat_spread(seen, delays) == pytest.approx(3 * PS)
    assert cm.repeat_spread(np.array([0, 8]), np.array([1.0, 1.1]) * NS) == 0.0
    with pytest.raises(MeasureError, match="one code"):
        cm.repeat_spread(seen, delays[:-1])


def staircase():
    """Delays of a sweep that moves 16 codes of 20.8 ps every other period, as at ss_hot."""
    loads = np.repeat(np.arange(0, 128, 16), 2).astype(float)
    return 2190 * PS + 20.8 * PS * loads + 3 * PS * np.sin(np.arange(loads.size)), 20.8 * PS * loads


def test_pulse_jump_follows_the_planned_moves():
    delays, expected = staircase()
    assert cm.pulse_jump(delays, expected, 250 * PS) is None
    # the same moves without their expected change are more than a quarter period
    assert cm.pulse_jump(delays, np.zeros(delays.size), 250 * PS) == 1


@pytest.mark.parametrize("shift", [1000 * PS, -1000 * PS])
def test_pulse_jump_finds_a_lost_or_gained_pulse(shift):
    delays, expected = staircase()
    delays[9:] += shift
    assert cm.pulse_jump(delays, expected, 250 * PS) == 8


def test_pulse_jump_refuses_garbled_or_unequal_inputs():
    delays, expected = staircase()
    with pytest.raises(MeasureError):
        cm.pulse_jump(delays[:-1], expected, 250 * PS)
    delays[4] = np.nan
    with pytest.raises(MeasureError):
        cm.pulse_jump(delays, expected, 250 * PS)
    with pytest.raises(MeasureError):
        cm.pulse_jump([], [], 250 * PS)


def test_code_table_interpolates_the_codes_no_edge_saw():
    _, seen, _ = cm.plan_sweep(ALTERNATE, cm.sweep_codes(8), 3, 2)
    seen = np.array([code for code in seen[1::2] if code is not None])
    true = 1e-9 + 20e-12 * np.arange(128) + np.where(np.arange(128) % 2, 1e-12, 0.0)
    table, missing = cm.code_table(seen, true[seen])
    measured = cm.sweep_codes(8)
    assert list(missing) == [code for code in range(128) if code not in measured]
    np.testing.assert_allclose(table[measured], true[measured], atol=1e-18)
    np.testing.assert_allclose(table[:121:2], true[:121:2], atol=1e-18)
    np.testing.assert_allclose(table[1:121:2], true[1:121:2] - 1e-12, atol=1e-18)


def test_code_table_needs_both_ends():
    with pytest.raises(MeasureError, match="first and the last"):
        cm.code_table(np.array([1, 2, 127]), np.array([1.0, 2.0, 3.0]) * NS)
    with pytest.raises(MeasureError, match="one code"):
        cm.code_table(np.array([0, 127]), np.array([1.0]) * NS)


def test_on_slew_grid_is_linear_in_log_slew():
    slews = np.array([2e9, 4e9, 8e9])
    delays = np.array([200, 180, 160]) * PS
    grid = np.array([1e9, 2.8284e9, 16e9])
    np.testing.assert_allclose(cm.on_slew_grid(grid, slews, delays), np.array([220, 190, 140]) * PS,
                               atol=0.01 * PS)
    with pytest.raises(MeasureError, match="ascend"):
        cm.on_slew_grid(grid, slews[::-1], delays)


# Parameter file

def test_parameter_file_round_trip():
    text = (CASES / "char_params_good.txt").read_text()
    entries = cm.read_params(text)
    assert entries["dt"][0] == pytest.approx(15.625e-12)
    assert entries["line_rise"].size == 4
    again = cm.read_params(cm.format_params(entries, ["written again"]))
    for name in cm.PARAMETERS:
        np.testing.assert_allclose(again[name], entries[name], rtol=1e-9)


@pytest.mark.parametrize("case, message", [
    ("char_params_missing.txt", "vddr_settle is missing"),
    ("char_params_count.txt", "rx_threshold has 63 values, says 64"),
    ("char_params_wrong_count.txt", "dqs_odd has 127 values, expected 128"),
    ("char_params_garbled.txt", "unreadable"),
    ("char_params_unknown.txt", "unknown parameter"),
    ("char_params_lengths.txt", "differ in length"),
    ("char_params_slew_order.txt", "ascend"),
    ("char_params_nan.txt", "NaN"),
])
def test_parameter_file_faults_fail(case, message):
    with pytest.raises(MeasureError, match=message):
        cm.read_params((CASES / case).read_text())


def test_format_params_refuses_a_missing_entry():
    entries = dict(cm.read_params((CASES / "char_params_good.txt").read_text()))
    del entries["rj_rms"]
    with pytest.raises(MeasureError, match="rj_rms"):
        cm.format_params(entries)


# DC sweeps of the receiver bench

@pytest.mark.parametrize("threshold", [0.6012, 0.5987])
def test_sweep_crossing_of_a_steep_output(threshold):
    pad = np.arange(0.596, 0.604 + 1e-9, 1e-4)
    output = np.clip((pad - threshold) * 5000, -1.2, 1.2)
    gate = pad - 0.001
    found = cm.sweep_crossing(pad, output, {"gate": gate})
    assert found["at"] == pytest.approx(threshold, abs=1e-7)
    assert found["gate"] == pytest.approx(threshold - 0.001, abs=1e-7)


def test_sweep_crossing_fails_on_bad_sweeps():
    pad = np.arange(0.596, 0.604 + 1e-9, 1e-4)
    with pytest.raises(MeasureError, match="0 crossings"):
        cm.sweep_crossing(pad, pad + 1.0)
    with pytest.raises(MeasureError, match="falls"):
        cm.sweep_crossing(pad, 0.6 - pad)
    with pytest.raises(MeasureError, match="2 crossings"):
        cm.sweep_crossing(pad, np.cos((pad - 0.596) * 600))
    with pytest.raises(MeasureError, match="does not rise"):
        cm.sweep_crossing(pad[::-1], pad[::-1] - 0.6)
    with pytest.raises(MeasureError, match="NaN"):
        cm.sweep_crossing(pad, np.where(pad > 0.6, np.nan, -1.0))


@pytest.mark.parametrize("drop, slope", [(0.0, 0.0), (0.031, 0.006), (-0.052, -0.004)])
def test_threshold_from_drop_recovers_the_pad_threshold(drop, slope):
    # the gate trips at 0.6009; the drop across R_os moves slightly with the pad
    trip = 0.6009

    def drop_at(pad):
        return drop + slope * (pad - 0.6)

    threshold = trip + drop
    for _ in range(50):
        threshold = trip + drop_at(threshold)
    pads = np.array([threshold + 0.02, threshold + 0.01])
    drops = np.array([drop_at(pad) for pad in pads])
    assert cm.threshold_from_drop(trip, pads, drops) == pytest.approx(threshold, abs=1e-9)


def test_threshold_from_drop_needs_two_pads():
    with pytest.raises(MeasureError, match="two distinct"):
        cm.threshold_from_drop(0.6, [0.62, 0.62], [0.01, 0.01])
    with pytest.raises(MeasureError, match="follows the pad"):
        cm.threshold_from_drop(0.6, [0.62, 0.61], [0.02, 0.01])


# Failures name their part

def fake_corner(tmp_path):
    from types import SimpleNamespace
    header = tmp_path / "header.spice"
    netlist = tmp_path / "cells.spice"
    header.write_text(".param vdd=1.2\n")
    netlist.write_text("* no cells\n")
    return SimpleNamespace(name="tt", header=header, netlist=netlist, folder=tmp_path / "run", vdd=1.2)


def test_a_failed_part_names_itself(tmp_path):
    from characterise import Characterisation, CharacterisationError

    def broken():
        raise MeasureError("no crossing")

    run = Characterisation(fake_corner(tmp_path), report=lambda name, value: None)
    with pytest.raises(CharacterisationError, match="line failed: no crossing"):
        run.part("line", broken)
    assert (tmp_path / "run" / "char" / "char_corner.inc").is_file()


def test_the_script_fails_outside_signoff():
    import os
    import subprocess
    script = Path(__file__).resolve().parents[1] / "bench" / "characterise.py"
    environment = {key: value for key, value in os.environ.items() if not key.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(script)], env=environment, capture_output=True, text=True)
    assert result.returncode == 1
    assert "characterise: not started by signoff" in result.stderr


# Strobe launch duty cycle

@pytest.mark.parametrize("rise_at, fall_at, duty", [(110e-12, 96e-12, 14e-12), (96e-12, 110e-12, -14e-12)])
def test_launch_duty_known_answer(rise_at, fall_at, duty):
    """Rising edges 110 ps and falling 96 ps after bit boundaries at 40 ps + k UI, in both orders."""
    ui = 500e-12
    boundary = 40e-12 + 7 * ui
    rising = boundary + rise_at + 2 * ui * np.arange(10)
    falling = boundary + fall_at + ui + 2 * ui * np.arange(10)
    assert cm.launch_duty(rising, falling, ui) == pytest.approx(duty, abs=1e-15)


def test_launch_duty_across_the_ui_wrap():
    """Rising edges 245 ps and falling 255 ps after the boundaries straddle the wrap: -10 ps."""
    ui = 500e-12
    rising = 1e-9 + 245e-12 + ui * np.arange(0, 20, 2)
    falling = 1e-9 + 255e-12 + ui * np.arange(1, 21, 2)
    assert cm.launch_duty(rising, falling, ui) == pytest.approx(-10e-12, abs=1e-15)


def test_launch_duty_needs_both_edges():
    with pytest.raises(MeasureError, match="rising and falling"):
        cm.launch_duty(np.array([1e-9]), np.array([]), 500e-12)

"""Known answers of the real-number byte model, run in Verilator and Icarus through verif/model_harness.sv."""

import math
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model.params import read_parameters  # noqa: E402

CASES = ROOT / "tests" / "cases"
SOURCES = [ROOT / "verif" / "model_harness.sv", ROOT / "model" / "byte_model.sv"]
BUILD = ROOT / "build" / "model_tests"
UI = 500e-12
PS = 1e-12


def tool(name):
    path = shutil.which(name)
    if path is None:
        pytest.fail(f"{name} is not on PATH, so the model cannot be tested")
    return path


@pytest.fixture(scope="session")
def verilator_binary():
    folder = BUILD / "verilator"
    folder.mkdir(parents=True, exist_ok=True)
    command = [tool("verilator"), "--binary", "--timing", "--no-sched-zero-delay", "-j", "1",
               "--top-module", "model_harness", "-Mdir", str(folder), *map(str, SOURCES)]
    result = subprocess.run(command, capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"Verilator build failed:\n{result.stdout[-3000:]}\n{result.stderr[-3000:]}")
    return [str(folder / "Vmodel_harness")]


@pytest.fixture(scope="session")
def icarus_binary():
    BUILD.mkdir(parents=True, exist_ok=True)
    output = BUILD / "model_harness.vvp"
    result = subprocess.run([tool("iverilog"), "-g2012", "-o", str(output), *map(str, SOURCES)],
                            capture_output=True, text=True)
    if result.returncode != 0:
        pytest.fail(f"Icarus build failed:\n{result.stdout}\n{result.stderr}")
    return [tool("vvp"), "-n", str(output)]


class Run:
    def __init__(self, result):
        self.returncode = result.returncode
        self.text = result.stdout + result.stderr
        self.figures = {}
        self.lines = self.text.splitlines()
        for line in self.lines:
            match = re.fullmatch(r"(\w+) = (\S+)", line.strip())
            if match:
                self.figures[match.group(1)] = float(match.group(2))

    def __getitem__(self, name):
        if name not in self.figures:
            raise AssertionError(f"the harness printed no {name}:\n{self.text[-2000:]}")
        return self.figures[name]


def run(binary, case, *plusargs, check=True):
    arguments = [f"+model_params={CASES / case}", *plusargs]
    result = subprocess.run(binary + arguments, capture_output=True, text=True, timeout=600)
    outcome = Run(result)
    if check and (result.returncode != 0 or "harness done" not in outcome.text):
        raise AssertionError(f"harness failed ({result.returncode}):\n{outcome.text[-3000:]}")
    return outcome


# Expected instants of the linear ramp case

def ramp_expectations(case, threshold, neighbour_scale=0.0, down=False):
    """Output instant after the frame edge for a rising and a falling pad.

    The pad ramps from 250 ps to 750 ps after the driver input over the full swing; each
    neighbour that switches the same way adds neighbour_scale of its ramp. down takes the delay
    tables of the codes with os[5] = 0.
    """
    params = read_parameters(CASES / case)
    swing = params["line_rise"][-1]
    slope = swing * (1 + neighbour_scale) / 500e-12
    rise_cross = 250e-12 + threshold / slope
    fall_cross = 250e-12 + (swing * (1 + neighbour_scale) - threshold) / slope
    half = "_down" if down else ""
    delay_rise = np.interp(slope, params["rx_slew"], params["rx_delay_rise" + half])
    delay_fall = np.interp(slope, params["rx_slew"], params["rx_delay_fall" + half])
    latency = params["tx_latency"]
    return latency + rise_cross + delay_rise, latency + fall_cross + delay_fall


def edge_outputs(outcome, pin):
    return (outcome[f"rise_output_{pin}"] - outcome["rise_frame"],
            outcome[f"fall_output_{pin}"] - outcome["fall_frame"])


# Lines, receivers and their thresholds

def test_ramp_crossing_instant(verilator_binary):
    outcome = run(verilator_binary, "model_ramp.txt", "+scenario=edges", "+no_offset", "+pins=1")
    rise, fall = edge_outputs(outcome, 0)
    expected_rise, expected_fall = ramp_expectations("model_ramp.txt", 0.6)
    assert rise == pytest.approx(expected_rise, abs=0.02 * PS)
    assert fall == pytest.approx(expected_fall, abs=0.02 * PS)
    for pin in range(1, 8):
        assert outcome[f"rise_output_{pin}"] < 0, "a pin without edges switched"


def test_ramp_crossing_instant_icarus(icarus_binary):
    outcome = run(icarus_binary, "model_ramp.txt", "+scenario=edges", "+no_offset", "+pins=1",
                  "+run_ns=250")
    rise, fall = edge_outputs(outcome, 0)
    expected_rise, expected_fall = ramp_expectations("model_ramp.txt", 0.6)
    assert rise == pytest.approx(expected_rise, abs=0.02 * PS)
    assert fall == pytest.approx(expected_fall, abs=0.02 * PS)


@pytest.mark.parametrize("code, threshold", [(42, 0.70), (10, 0.50), (63, 0.91), (32, 0.60), (0, 0.60)])
def test_offset_code_moves_threshold(verilator_binary, code, threshold):
    """os[5] = 1 raises the threshold by the magnitude, so rising pads cross later and falling
    earlier. Codes with os[5] = 0 take their own delays, 15 ps longer rising and 3 ps falling."""
    outcome = run(verilator_binary, "model_ramp.txt", "+scenario=edges", "+no_offset", "+pins=1",
                  f"+os={code}")
    rise, fall = edge_outputs(outcome, 0)
    expected_rise, expected_fall = ramp_expectations("model_ramp.txt", threshold, down=code < 32)
    assert rise == pytest.approx(expected_rise, abs=0.02 * PS)
    assert fall == pytest.approx(expected_fall, abs=0.02 * PS)


def test_switching_term_delays_falling_pads(verilator_binary):
    """Seven other pads falling lower the threshold by 7 x 20 mV, rising pads are left alone."""
    alone = run(verilator_binary, "model_sso.txt", "+scenario=edges", "+no_offset", "+pins=1")
    together = run(verilator_binary, "model_sso.txt", "+scenario=edges", "+no_offset", "+pins=ff")
    expected_rise, expected_fall = ramp_expectations("model_sso.txt", 0.6)
    _, late_fall = ramp_expectations("model_sso.txt", 0.6 - 7 * 0.020)
    assert edge_outputs(alone, 0) == pytest.approx((expected_rise, expected_fall), abs=0.02 * PS)
    for pin in (0, 7):
        rise, fall = edge_outputs(together, pin)
        assert rise == pytest.approx(expected_rise, abs=0.02 * PS)
        assert fall == pytest.approx(late_fall, abs=0.02 * PS)


def test_neighbour_coupling(verilator_binary):
    """A neighbour rising with the victim adds a tenth of its ramp; the lane's complement takes two."""
    together = run(verilator_binary, "model_couple.txt", "+scenario=edges", "+no_offset", "+pins=3")
    expected_rise, _ = ramp_expectations("model_couple.txt", 0.6, neighbour_scale=0.1)
    assert edge_outputs(together, 0)[0] == pytest.approx(expected_rise, abs=0.02 * PS)

    lane = run(verilator_binary, "model_couple.txt", "+scenario=edges", "+no_offset", "+pins=1",
               "+lane_aggressors")
    expected_rise, _ = ramp_expectations("model_couple.txt", 0.6, neighbour_scale=-0.2)
    assert edge_outputs(lane, 0)[0] == pytest.approx(expected_rise, abs=0.02 * PS)


def test_skews_shift_the_launch(verilator_binary):
    base = run(verilator_binary, "model_ramp.txt", "+scenario=edges", "+no_offset", "+pins=ff")
    late = run(verilator_binary, "model_ramp.txt", "+scenario=edges", "+no_offset", "+pins=ff",
               "+byte_skew_ui=0.2")
    spread = run(verilator_binary, "model_ramp.txt", "+scenario=edges", "+no_offset", "+pins=ff",
                 "+bit_skew_ui=0.1", "+skew_seed=3")
    shifts = []
    for pin in range(8):
        rise, fall = edge_outputs(base, pin)
        assert edge_outputs(late, pin) == pytest.approx((rise + 100 * PS, fall + 100 * PS), abs=0.02 * PS)
        skewed_rise, skewed_fall = edge_outputs(spread, pin)
        assert skewed_rise - rise == pytest.approx(skewed_fall - fall, abs=0.02 * PS)
        shifts.append(skewed_rise - rise)
    assert max(abs(shift) for shift in shifts) <= 50 * PS
    assert max(shifts) - min(shifts) > 20 * PS, "bit skews are not drawn per pin"


# Strobe path, samplers and deserialisers

def pin_streams(outcome):
    """Bits sent and received on each pin, received ones interleaved e_q0, o_q0, ..., e_q3, o_q3."""
    sent = [[] for _ in range(8)]
    received = [[] for _ in range(8)]
    for line in outcome.lines:
        fields = line.split()
        if fields[:1] == ["tx"]:
            frame = int(fields[2], 16)
            for pin in range(8):
                sent[pin] += [(frame >> (8 * pin + i)) & 1 for i in range(8)]
        elif fields[:1] == ["rx"]:
            even, odd = int(fields[2], 16), int(fields[3], 16)
            for pin in range(8):
                for j in range(4):
                    received[pin] += [(even >> (4 * pin + j)) & 1, (odd >> (4 * pin + j)) & 1]
    return [np.array(bits) for bits in sent], [np.array(bits) for bits in received]


def best_lag(sent, received, skip=130):
    """Lag (bits) at which the received stream matches the sent one, and its error count."""
    results = []
    for lag in range(0, 127):
        count = min(received.size - skip, sent.size - skip + lag) - 8
        got = received[skip:skip + count]
        want = sent[skip - lag:skip - lag + count]
        results.append((int(np.sum(got != want)), lag, count))
    return min(results)


def test_pattern_arrives_in_order(verilator_binary):
    outcome = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=1500")
    sent, received = pin_streams(outcome)
    lags = set()
    for pin in range(8):
        assert received[pin].size > 2000
        errors, lag, compared = best_lag(sent[pin], received[pin])
        assert errors == 0, f"pin {pin}: {errors} errors in {compared} bits"
        assert compared > 2000
        lags.add(lag)
    assert len(lags) == 1, f"pins arrive with different lags {lags}"


def clk4_rises(outcome):
    return np.array([int(line.split()[1]) for line in outcome.lines if line.startswith("rx ")]) * PS


def test_pattern_arrives_in_order_icarus(icarus_binary):
    outcome = run(icarus_binary, "model_eye.txt", "+scenario=pattern", "+settle_ns=200", "+eye_ns=300",
                  "+run_ns=300", "+no_offset")
    assert outcome["code"] == 38
    sent, received = pin_streams(outcome)
    for pin in (0, 7):
        errors, _, compared = best_lag(sent[pin], received[pin])
        assert errors == 0 and compared > 300


def test_samples_follow_the_order_of_the_deserialiser(verilator_binary):
    """A clock phase of the divider moves the word boundary, never the bit order."""
    for phase in (1, 3):
        outcome = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=800",
                      f"+clk4_phase={phase}", "+code=104")
        sent, received = pin_streams(outcome)
        errors, _, compared = best_lag(sent[5], received[5])
        assert errors == 0 and compared > 1000


def test_rx_clk4_follows_clko(verilator_binary):
    """Strobe falling pads cross vref 1005 + 500 + 500 ps after a ck250 edge, clko rises
    dqs_odd(0) - sampler_decision = 962 ps later and rx_clk4 100 ps after that: 67 ps past a
    whole nanosecond, on the model's 62.5 ps output grid. Each divider phase is 1 ns later."""
    phases = []
    for phase in (0, 1):
        outcome = run(verilator_binary, "model_ramp.txt", "+scenario=pattern", "+run_ns=100",
                      "+no_offset", "+code=0", f"+clk4_phase={phase}")
        rises = clk4_rises(outcome)
        assert np.all(np.diff(rises) == pytest.approx(4e-9, abs=0.1 * PS))
        fraction = np.mod(rises, 1e-9)
        assert np.all(fraction >= 67 * PS - 0.1 * PS) and np.all(fraction < 67 * PS + 62.5 * PS)
        phases.append(rises[0] % 4e-9)
    assert (phases[1] - phases[0]) % 4e-9 == pytest.approx(1e-9, abs=0.1 * PS)


def test_common_eye_and_offset_codes(verilator_binary):
    outcome = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=100")
    params = read_parameters(CASES / "model_params_tt.txt")
    for pin in range(8):
        thresholds = params["rx_threshold"] + outcome[f"offset_{pin}"]
        nearest = np.abs(thresholds - params["vref"])
        code = int(outcome[f"ideal_code_{pin}"])
        assert nearest[code] == pytest.approx(nearest.min(), abs=1e-9)
        assert 0.85 * UI < outcome[f"eye_width_{pin}"] < 0.95 * UI
    assert abs(outcome["offset_0"]) < 4 * params["offset_sigma"]
    assert outcome["margin"] > 0.35 * UI
    assert abs(outcome["even_offset_0"]) < 0.1 and abs(outcome["odd_offset_0"]) < 0.1


def test_sampling_instant_and_common_eye_code(verilator_binary):
    """The eye case's data eye is centred 160 ps after each UI boundary. Strobe pads cross vref
    280 ps after a boundary and dqs_even is 1 ns + 10 ps a code, so the even sampler sits
    (120 + 10 code) ps after the centre and the odd one 2 ps later: code 38 is the centre."""
    outcome = run(verilator_binary, "model_eye.txt", "+scenario=pattern", "+run_ns=100", "+no_offset")
    assert outcome["code"] == 38
    assert outcome["local_code"] == 38
    assert outcome["margin"] == pytest.approx(228 * PS, abs=0.05 * PS)
    assert outcome["even_offset_0"] == pytest.approx(0.0, abs=1e-4)
    assert outcome["odd_offset_0"] == pytest.approx(0.004, abs=1e-4)

    fixed = run(verilator_binary, "model_eye.txt", "+scenario=pattern", "+run_ns=100", "+no_offset",
                "+code=0")
    assert fixed["even_offset_0"] == pytest.approx(0.24, abs=1e-4)
    assert fixed["odd_offset_0"] == pytest.approx(0.244, abs=1e-4)
    assert fixed["margin"] == pytest.approx((230 - 122) * PS, abs=0.05 * PS)


def test_strobe_launch_duty(verilator_binary):
    """Rising strobe edges launched 20 ps after the falling ones move the even sampler 10 ps
    later and the odd one 10 ps earlier than in the eye case."""
    fixed = run(verilator_binary, "model_duty.txt", "+scenario=pattern", "+run_ns=100", "+no_offset",
                "+code=0")
    assert fixed["even_offset_0"] == pytest.approx(0.26, abs=1e-4)
    assert fixed["odd_offset_0"] == pytest.approx(0.224, abs=1e-4)


def test_delay_select_must_be_thermometer(verilator_binary, icarus_binary):
    outcome = run(verilator_binary, "model_ramp.txt", "+scenario=select", check=False)
    assert outcome.returncode != 0
    assert "dly_sel is not a thermometer code" in outcome.text
    outcome = run(icarus_binary, "model_ramp.txt", "+scenario=select")
    assert "dly_sel is not a thermometer code" in outcome.text
    assert outcome["dly_sel_faults"] == 1


def test_strobe_stops_without_vddr_or_dqs_oe(verilator_binary):
    outcome = run(verilator_binary, "model_params_tt.txt", "+scenario=strobe")
    assert outcome["clk4_vddr_off"] == 0
    assert outcome["clk4_running"] == 100
    assert outcome["clk4_stopped"] == 0
    assert outcome["clk4_restarted"] == 100


def test_calibration_switch_ties_the_input_to_vref(verilator_binary):
    """Pads carry PRBS while cal is high: a threshold 25.6 mV above vref reads 0, below reads 1."""
    outcome = run(verilator_binary, "model_params_tt.txt", "+scenario=cal", "+os=10", "+no_offset")
    samples = 8 * outcome["words_late"]
    for pin in range(4):
        assert outcome[f"ones_late_{pin}"] == 0
    for pin in range(4, 8):
        assert outcome[f"ones_late_{pin}"] == samples
    # before VDDR settles every receiver reads 1, so an early search runs to a rail code
    early = 8 * outcome["words_early"]
    assert outcome["words_early"] > 50
    for pin in range(8):
        assert outcome[f"ones_early_{pin}"] > 0.95 * early


def test_input_noise_against_the_threshold(verilator_binary):
    """1 mV rms of noise on vref against a threshold 1 mV above and below it.

    Noise samples are independent at each step and interpolated between steps, each carrying
    sqrt(3/2) mV. Every decision instant of this case sits at a fixed point of the step, 150 ps
    (the receiver delay) after which the noise is interpolated at a fraction 0.72 (even) and
    0.848 (odd) of a step, so the expected share of ones follows from those two fractions; over
    all fractions it would be 15.9 %.
    """
    outcome = run(verilator_binary, "model_noise.txt", "+scenario=cal", "+os=1", "+no_offset")
    samples = 4 * 8 * outcome["words_late"]
    above = sum(outcome[f"ones_late_{pin}"] for pin in range(4)) / samples
    below = sum(outcome[f"ones_late_{pin}"] for pin in range(4, 8)) / samples
    tail = []
    for fraction in (0.72, 0.848):
        sigma = 1e-3 * np.sqrt(1.5 * ((1 - fraction) ** 2 + fraction ** 2))
        tail.append(0.5 * math.erfc(1e-3 / sigma / math.sqrt(2)))
    expected = np.mean(tail)
    assert above == pytest.approx(expected, abs=0.02)
    assert below == pytest.approx(1 - expected, abs=0.02)


@pytest.mark.parametrize("case, transitions", [("model_pulse_taken.txt", 2), ("model_pulse_swallowed.txt", 0),
                                               ("model_ramp.txt", 2)])
def test_isolated_bit_against_the_input_pole(verilator_binary, case, transitions):
    """One 1 bit on the linear ramp, a 1.2 V triangle 500 ps wide at vref, holds 138 mV ns past a
    100 ps dead time: a receiver that needs 10 % less takes it, 10 % more swallows it, and a
    receiver with no dead time and no area takes it."""
    outcome = run(verilator_binary, case, "+scenario=pulse", "+no_offset", "+pins=1")
    assert outcome["pulse_transitions_0"] == transitions


def test_offsets_follow_their_seed(verilator_binary):
    first = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=100", "+code=104")
    second = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=100", "+code=104",
                 "+offset_seed=2")
    none = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=100", "+code=104",
               "+no_offset")
    offsets = [first[f"offset_{pin}"] for pin in range(8)]
    assert offsets != [second[f"offset_{pin}"] for pin in range(8)]
    assert all(none[f"offset_{pin}"] == 0 for pin in range(8))
    assert 2e-3 < np.std(offsets) < 14e-3


def test_calibration_fails_beyond_the_dac(verilator_binary):
    outcome = run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=100",
                  "+cal_fail_bit=6")
    params = read_parameters(CASES / "model_params_tt.txt")
    reach = np.max(np.abs(params["rx_threshold"] - params["rx_threshold"][32]))
    assert outcome["offset_6"] == pytest.approx(1.5 * reach, rel=1e-9)
    assert outcome["ideal_code_6"] == 31


# Eye measurement

def test_eye_width_of_duty_cycle_error(verilator_binary):
    """Receiver delays of 150 ps rising and 110 ps falling leave 460 ps of eye, centred 160 ps
    after each UI boundary (launch 1005 ps, pad crossing 275 ps); a byte skew moves the centre."""
    outcome = run(verilator_binary, "model_eye.txt", "+scenario=pattern", "+run_ns=100", "+no_offset",
                  "+code=0")
    skewed = run(verilator_binary, "model_eye.txt", "+scenario=pattern", "+run_ns=100", "+no_offset",
                 "+code=0", "+byte_skew_ui=0.1")
    for pin in range(8):
        assert outcome[f"eye_width_{pin}"] == pytest.approx(460 * PS, abs=0.05 * PS)
        assert outcome[f"eye_centre_{pin}"] == pytest.approx(160 * PS, abs=0.05 * PS)
        assert skewed[f"eye_centre_{pin}"] == pytest.approx(210 * PS, abs=0.05 * PS)


def test_eye_width_of_data_dependent_jitter(verilator_binary):
    """Rising pads cross vref 500 ps or 527.8 ps after launch, by history, and so do falling ones."""
    outcome = run(verilator_binary, "model_tail.txt", "+scenario=pattern", "+run_ns=100", "+no_offset",
                  "+code=0")
    for pin in range(8):
        assert outcome[f"eye_width_{pin}"] == pytest.approx(500 * PS - 500 * PS * (0.6 / 1.08 - 0.5),
                                                            abs=0.05 * PS)


def test_eye_width_of_random_jitter(verilator_binary):
    """3 ps rms on about 1000 edges of each direction closes the 460 ps eye by twice the
    expected extreme of 1000 samples (about 3.2 sigma)."""
    outcome = run(verilator_binary, "model_jitter.txt", "+scenario=pattern", "+run_ns=100", "+no_offset",
                  "+code=0")
    widths = [outcome[f"eye_width_{pin}"] for pin in range(8)]
    assert 436 * PS < np.mean(widths) < 448 * PS
    assert max(widths) < 452 * PS


# Parameter file

@pytest.mark.parametrize("case, message", [
    ("model_bad_missing.txt", "rj_rms is missing"),
    ("model_bad_unknown.txt", "unknown name rx_hysteresis"),
    ("model_bad_number.txt", "value 0 of tx_latency unreadable"),
    ("model_bad_count.txt", "dqs_even has 127 values against its count 128"),
    ("model_bad_table.txt", "rx_threshold needs 64 values, not 63"),
    ("model_bad_length.txt", "couple_fall has 63 values, line_rise 64"),
    ("model_none.txt", "cannot open the parameter file"),
])
def test_faulty_parameter_file_is_fatal(verilator_binary, icarus_binary, case, message):
    for binary in (verilator_binary, icarus_binary):
        outcome = run(binary, case, "+scenario=edges", check=False)
        assert message in outcome.text
        assert "harness done" not in outcome.text
        if binary is verilator_binary:
            assert outcome.returncode != 0


def test_parameter_file_is_required(verilator_binary):
    result = subprocess.run(verilator_binary + ["+scenario=edges"], capture_output=True, text=True)
    assert result.returncode != 0
    assert "+model_params=FILE is required" in result.stdout + result.stderr


# Speed

def test_training_length_run_is_fast(verilator_binary):
    """25 us of PRBS on every pin, the length of a training from reset."""
    before = resource.getrusage(resource.RUSAGE_CHILDREN)
    run(verilator_binary, "model_params_tt.txt", "+scenario=pattern", "+run_ns=21800", "+quiet")
    after = resource.getrusage(resource.RUSAGE_CHILDREN)
    cpu = (after.ru_utime - before.ru_utime) + (after.ru_stime - before.ru_stime)
    print(f"model_cpu_s_per_25us = {cpu:.3f}")
    assert cpu < 5.0

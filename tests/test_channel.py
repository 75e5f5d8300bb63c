"""Tests of the interposer channel model and of the ngspice reader behind its benches."""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))
from channel import channel_sim  # noqa: E402

LENGTH_MM = 3.0
OHM_PER_MM = 6.0
HENRY_PER_MM = 0.45e-9
GROUND_FARAD_PER_MM = 0.12e-12
MUTUAL_FARAD_PER_MM = 0.03e-12


# channel

def test_bare_line_loses_2_db_at_1_ghz(tmp_path):
    _, s21 = channel_sim.s21(tmp_path, 1e9, 1e9, 1)
    loss = 20 * np.log10(abs(s21[0]))
    assert abs(loss + 2.0) <= 0.1, f"|S21| at 1 GHz is {loss:.3f} dB, expected -2.0 +-0.1 dB"


def test_mutual_capacitance_is_a_quarter_of_ground(tmp_path):
    maxwell = channel_sim.capacitance_matrix(tmp_path)
    assert np.allclose(maxwell, maxwell.T, rtol=1e-3, atol=1e-18), "capacitance matrix is not symmetric"

    ground = maxwell.sum(axis=1)
    expected_ground = LENGTH_MM * GROUND_FARAD_PER_MM
    for line, value in zip(channel_sim.LINES, ground):
        assert abs(value / expected_ground - 1) < 0.02, \
            f"line {line} has {value * 1e15:.1f} fF to ground, expected {expected_ground * 1e15:.0f} fF"

    for outer in (0, 2):
        line = channel_sim.LINES[outer]
        mutual = -maxwell[outer, 1]
        for own_ground in (ground[outer], ground[1]):
            assert mutual / own_ground == pytest.approx(0.25, abs=0.005), \
                f"{line}-v mutual is {mutual * 1e15:.1f} fF, {100 * mutual / own_ground:.1f} % of ground"

    outer_mutual = -maxwell[0, 2]
    assert abs(outer_mutual) < 0.01 * ground[0], f"a-c mutual is {outer_mutual * 1e15:.2f} fF, expected none"


def test_pad_and_esd_give_180_ff_at_mid_rail(tmp_path):
    capacitance = channel_sim.pad_capacitance(tmp_path, bias=0.6)
    assert abs(capacitance / 180e-15 - 1) <= 0.05, \
        f"pad with ESD is {capacitance * 1e15:.1f} fF at 0.6 V, expected 180 fF +-5 %"


def test_pulse_response_matches_inverse_fft_of_s21(tmp_path):
    delay, width, edge, stop = 100e-12, 500e-12, 30e-12, 3e-9
    tran_time, tran_voltage = channel_sim.pulse_tran(tmp_path, delay, width, edge, stop)
    fft_time, fft_voltage = channel_sim.pulse_from_s21(tmp_path, delay, width, edge)

    inside = fft_time <= stop
    reference = fft_voltage[inside]
    resampled = np.interp(fft_time[inside], tran_time, tran_voltage)
    peak = reference.max()

    # The flat top is the DC divider of the line resistance between the two 50 ohm ends.
    divider = 50.0 / (100.0 + LENGTH_MM * OHM_PER_MM)
    assert abs(peak / divider - 1) < 0.02, \
        f"inverse-FFT pulse peaks at {peak:.4f} V, expected about {divider:.4f} V"
    assert abs(tran_voltage.max() / peak - 1) < 0.01, \
        f".tran pulse peaks at {tran_voltage.max():.4f} V, inverse FFT at {peak:.4f} V"

    # The skin-effect inductance and the line RC put the 50 % point a little behind the
    # flight time of the external inductance alone.
    flight = LENGTH_MM * np.sqrt(HENRY_PER_MM * (GROUND_FARAD_PER_MM + 2 * MUTUAL_FARAD_PER_MM))
    rise = np.argmax(tran_voltage > peak / 2)
    crossing = np.interp(peak / 2, tran_voltage[rise - 1:rise + 1], tran_time[rise - 1:rise + 1])
    lag = crossing - (delay + edge / 2)
    assert flight <= lag <= 1.25 * flight, \
        f"far end crosses 50 % {lag * 1e12:.1f} ps after the source, flight time is {flight * 1e12:.1f} ps"

    error = np.abs(resampled - reference).max() / peak
    at = fft_time[inside][np.argmax(np.abs(resampled - reference))]
    assert error < 0.02, f".tran and inverse FFT differ by {100 * error:.2f} % of the peak at {at * 1e12:.0f} ps"


# raw reader

RC_NETLIST = """* RC for the reader
Vin in 0 dc 0 ac 1
R1 in out 1k
C1 out 0 1p
"""


def test_reader_returns_ac_vectors(tmp_path):
    (data,) = channel_sim.run_deck(tmp_path, "rc", RC_NETLIST, [("ac lin 3 1e6 1e8", ["v(out)"])])
    frequency = data["frequency"].real
    expected = 1 / (1 + 2j * np.pi * frequency * 1e3 * 1e-12)
    assert np.allclose(data["v(out)"], expected, rtol=1e-6)


def garble_truncate(text):
    return text[:len(text) * 2 // 3]


def garble_value(text):
    head, _, tail = text.partition("Values:")
    return head + "Values:" + tail.replace("e-01", "e-0x", 1)


def garble_header(text):
    return text.replace("No. Points:", "No Points:")


def garble_empty(text):
    return ""


@pytest.mark.parametrize("garble, message", [
    (garble_truncate, "fields, expected"),
    (garble_value, "non-numeric"),
    (garble_header, "no valid raw header"),
    (garble_empty, "no valid raw header"),
])
def test_reader_rejects_garbled_output(tmp_path, garble, message):
    channel_sim.run_deck(tmp_path, "rc", RC_NETLIST, [("ac lin 3 1e6 1e8", ["v(out)"])])
    raw = tmp_path / "rc_0.raw"
    raw.write_text(garble(raw.read_text()))
    with pytest.raises(channel_sim.SimulationError, match=message):
        channel_sim.read_raw(raw)


def test_reader_rejects_missing_output(tmp_path):
    with pytest.raises(channel_sim.SimulationError, match="no output file"):
        channel_sim.read_raw(tmp_path / "absent.raw")


# ngspice exits 0 when write finds no vector, so the log must be read as well.
@pytest.mark.parametrize("netlist, vectors, message", [
    (RC_NETLIST + "Xbad out 0 nokit_pad\n", ["v(out)"], "unknown subckt"),
    (RC_NETLIST, ["v(nowhere)"], "no writable vector"),
], ids=["unknown subckt", "missing vector"])
def test_failed_run_is_reported(tmp_path, netlist, vectors, message):
    with pytest.raises(channel_sim.SimulationError, match=message):
        channel_sim.run_deck(tmp_path, "bad", netlist, [("ac lin 3 1e6 1e8", vectors)])

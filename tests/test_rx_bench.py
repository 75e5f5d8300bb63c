import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "bench"))

import rx  # noqa: E402
import spice_run  # noqa: E402


def fake_ngspice(monkeypatch, text, code=0):
    def run(command, cwd, stdout, stderr, timeout):
        stdout.write(text)
        return subprocess.CompletedProcess(command, code)

    monkeypatch.setattr(spice_run.subprocess, "run", run)


def test_clean_log_passes(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "vref_step_5 = 0.0\nNote: Dynamic gmin stepping completed\n")
    deck = tmp_path / "rx.sp"
    deck.write_text("* rx bench\n.end\n")
    assert spice_run.run(deck, tmp_path) >= 0


def test_missing_vector_in_a_decision_fails(tmp_path, monkeypatch):
    # ngspice takes a missing vector in an `if` as false and carries on
    fake_ngspice(monkeypatch, "Warning from checkvalid: vector outp1gtoutn1 is not available or has zero length.\n"
                              "trim_code_1 = 63\n")
    deck = tmp_path / "rx.sp"
    deck.write_text("* rx bench\n.end\n")
    with pytest.raises(spice_run.SimulationError, match="not available"):
        spice_run.run(deck, tmp_path)


def outputs(*highs):
    state = {}
    for i, high in enumerate(highs, start=1):
        state[f"v(rxp{i})"], state[f"v(rxn{i})"] = (0.9, 0.3) if high else (0.3, 0.9)
    return state


def test_sign_follows_the_output_at_mid_code():
    assert rx.decide(outputs(True, False), {1: 32, 2: 32}, 5) == {1: 32, 2: 0}


def test_magnitude_bit_kept_while_the_output_stays_on_its_side():
    # sign up keeps the bit while the output is high, sign down while it is low
    codes = {1: 32 | 16, 2: 32 | 16, 3: 16, 4: 16}
    decided = rx.decide(outputs(True, False, False, True), codes, 3)
    assert decided == {1: 32 | 16 | 8, 2: 32 | 16, 3: 16 | 8, 4: 16}


def test_decision_without_an_output_fails():
    with pytest.raises(ValueError, match="rxn2"):
        rx.decide({"v(rxp1)": 0.9, "v(rxn1)": 0.3, "v(rxp2)": 0.9}, {1: 32, 2: 32}, 4)


def test_node_sets_leave_out_driven_and_device_internal_nodes():
    state = {"res-sweep": 2001.0, "v(vref)": 0.62, "v(xa1.gin)": 0.61, "v(os3_4)": 1.2, "v(vdd)": 1.2,
             "v(src2)": 0.6, "v(n.xa1.xm1n.nsg13_lv_nmos#gp)": 0.5, "vdd#branch": -1e-4}
    assert rx.node_sets(state) == [".nodeset v(vref)=0.62", ".nodeset v(xa1.gin)=0.61"]
    with pytest.raises(ValueError):
        rx.node_sets({"v(vdd)": 1.2})


def test_step_deck_solves_one_point_behind_the_reference_resistor_with_the_trial_bit():
    state = outputs(True, False) | {"v(vref)": 0.61}
    deck = rx.step_deck("corner.spice", "cells.spice", 1.2, state, {1: 32, 2: 0}, 4, "step_4.raw")
    control = deck[deck.index(".control"):].splitlines()
    assert [line for line in control if line.split()[0] in ("op", "dc", "tran", "ac")] == ["op"]
    assert f"alter rvref = {rx.SHORT + rx.VREF_OHMS}" in control
    assert control.index("op") < control.index("write step_4.raw")
    assert "alter vos4_1 dc = 1.2" in control and "alter vos5_1 dc = 1.2" in control
    assert "alter vos4_2 dc = 1.2" in control and "alter vos5_2 dc = 0.0" in control
    assert ".nodeset v(vref)=0.61" in deck


def test_sign_step_reads_the_last_point_of_the_settling_sweep():
    lines = rx.control(1.2).splitlines()
    sweep = lines.index(f"dc rvref {rx.SHORT} {rx.SHORT + rx.VREF_OHMS} {rx.VREF_OHMS / rx.SETTLE_STEPS}")
    assert lines[sweep + 1:sweep + 3] == ["set filetype=ascii", "write step_5.raw"]


def test_deck_log_ends_with_its_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "threshold = 0.6\n")
    deck = tmp_path / "rx_step_4.sp"
    deck.write_text("* rx bench\n.end\n")
    cpu = spice_run.run(deck, tmp_path)
    last = (tmp_path / "rx_step_4.log").read_text().splitlines()[-1]
    assert last == f"ngspice CPU time: {cpu:.2f} s"
    assert spice_run.measures((tmp_path / "rx_step_4.log").read_text(), ["threshold"]) == {"threshold": 0.6}


def test_failed_deck_still_logs_its_cpu_time(tmp_path, monkeypatch):
    fake_ngspice(monkeypatch, "Error: no such vector d1\n", code=1)
    deck = tmp_path / "rx_trim.sp"
    deck.write_text("* rx bench\n.end\n")
    with pytest.raises(spice_run.SimulationError):
        spice_run.run(deck, tmp_path)
    assert "ngspice CPU time:" in (tmp_path / "rx_trim.log").read_text()


def test_only_a_mismatch_sample_skips_the_prbs_run():
    assert rx.mismatch_sample({"SIGNOFF_SEED": "3"})
    assert not rx.mismatch_sample({"SIGNOFF_SEED": ""})
    assert not rx.mismatch_sample({})


def test_prbs_figures_keep_the_sign_of_the_duty_cycle_error():
    late_rising = rx.prbs_figures([480e-12, 490e-12], [470e-12, 474e-12])
    assert late_rising["duty_cycle_signed_ps"] == pytest.approx(13.0)
    assert late_rising["duty_cycle_error_ps"] == pytest.approx(13.0)
    assert late_rising["ddj_ps"] == pytest.approx(20.0)
    assert late_rising["rx_delay_ps"] == pytest.approx(478.5)
    assert late_rising["prbs_edges"] == 4
    late_falling = rx.prbs_figures([470e-12, 474e-12], [480e-12, 490e-12])
    assert late_falling["duty_cycle_signed_ps"] == pytest.approx(-13.0)
    assert late_falling["duty_cycle_error_ps"] == pytest.approx(13.0)
    with pytest.raises(ValueError):
        rx.prbs_figures([480e-12], [])


def step_inputs():
    state = {"v(vddr)": 0.97, "v(rxp1)": 0.2, "v(rxn1)": 1.0}
    return state, {1: 32}


def test_failed_step_start_moves_to_the_next_and_counts_its_cpu(tmp_path, monkeypatch):
    calls = []

    def run(path, folder, outputs):
        calls.append(Path(path).read_text().splitlines()[1])
        if len(calls) == 1:
            error = spice_run.SimulationError("rx_step_3.sp failed (exit 1)")
            error.cpu = 5.0
            raise error
        return 3.0

    monkeypatch.setattr(rx.spice_run, "run", run)
    state, codes = step_inputs()
    cpu = rx.solve_step(str(tmp_path), "h.spice", "c.spice", 1.2, state, codes, 3, "step_3.raw")
    assert cpu == pytest.approx(8.0)
    assert calls == [rx.STEP_STARTS[0], rx.STEP_STARTS[1]]
    assert (tmp_path / "rx_step_3_start1.sp").exists()


def test_step_with_every_start_failing_fails_the_bench(tmp_path, monkeypatch):
    def run(path, folder, outputs):
        raise spice_run.SimulationError(f"{Path(path).name} failed (exit 1)")

    monkeypatch.setattr(rx.spice_run, "run", run)
    state, codes = step_inputs()
    with pytest.raises(SystemExit):
        rx.solve_step(str(tmp_path), "h.spice", "c.spice", 1.2, state, codes, 0, "step_0.raw")
    assert len(list(tmp_path.glob("rx_step_0*.sp"))) == len(rx.STEP_STARTS)


# The session's search on a behavioural byte: each output follows its own input offset less the
# DAC's shift of 2 mV a step, so the trim codes are known.
OFFSETS_MV = [10.3, -7.1, 0.9, -0.9, 40.0, -70.0, 3.3, -3.3]
TRIMMED = [32 | 5, 3, 32, 0, 32 | 19, 31, 32 | 1, 1]


def behavioural_byte(vdd=1.2):
    lines = ["* behavioural byte", f"vref_src vref_src 0 {rx.VREF}", f"rvref vref_src vref {rx.SHORT}",
             "rload vref 0 100k"]
    for i, offset in enumerate(OFFSETS_MV, start=1):
        lines += [f"vos{bit}_{i} os{bit}_{i} 0 {vdd if bit == 5 else 0}" for bit in range(6)]
        magnitude = " + ".join(f"{1 << bit}*(v(os{bit}_{i}) > {vdd / 2})" for bit in range(5))
        shift = f"(v(os5_{i}) > {vdd / 2} ? 1 : -1) * 2e-3 * ({magnitude})"
        lines += [f"brxp{i} rxp{i} 0 v = {rx.VREF} + 10 * ({offset * 1e-3} - {shift})", f"vrxn{i} rxn{i} 0 {rx.VREF}"]
    return "\n".join(lines)


def run_search(folder):
    codes = " ".join(f"v(os{bit}_{i})" for i in range(1, rx.DATA_BITS + 1) for bit in range(5, -1, -1))
    deck = [behavioural_byte(), ".control"] + rx.settle_vref() + rx.write_point("step_5.raw")
    deck += rx.search(1.2) + ["dc rvref 1 2 1", f"wrdata trim_codes.dat {codes}", ".endc", ".end"]
    (folder / "search.sp").write_text("\n".join(deck) + "\n")
    result = subprocess.run(["ngspice", "-b", "search.sp"], cwd=folder, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stdout[-2000:] + result.stderr[-2000:]


def test_session_search_finds_the_known_codes_as_decide_does(tmp_path):
    run_search(tmp_path)
    assert rx.swept_codes(tmp_path / "trim_codes.dat", 1.2) == dict(enumerate(TRIMMED, start=1))

    codes = rx.decide(rx.measure.read_last_point(tmp_path / "step_5.raw"), {i: 32 for i in range(1, 9)}, 5)
    for bit in range(4, -1, -1):
        state = rx.measure.read_last_point(tmp_path / f"step_{bit}.raw")
        assert rx.holds_codes(state, codes, bit, 1.2)
        codes = rx.decide(state, codes, bit)
    assert codes == dict(enumerate(TRIMMED, start=1))


def test_step_holding_another_code_is_caught():
    state = {f"v(os{bit}_1)": 0.0 for bit in range(6)} | {"v(os5_1)": 1.2, "v(os4_1)": 1.2}
    assert rx.holds_codes(state, {1: 32}, 4, 1.2)
    assert not rx.holds_codes(state, {1: 32}, 3, 1.2)
    assert not rx.holds_codes(state, {1: 0}, 4, 1.2)
    with pytest.raises(ValueError, match="os0_2"):
        rx.holds_codes(state, {2: 32}, 4, 1.2)


def write_codes(path, levels):
    columns = []
    for level in levels:
        columns += [0.6, level]
    path.write_text(" ".join(f"{value:.6e}" for value in columns) + "\n" + " ".join(f"{value:.6e}" for value in columns) + "\n")


def test_swept_codes_read_each_receivers_bits_from_the_top(tmp_path):
    codes = (37, 3, 32, 0, 51, 31, 33, 1)
    levels = []
    for code in codes:
        levels += [1.2 * ((code >> bit) & 1) for bit in range(5, -1, -1)]
    write_codes(tmp_path / "trim_codes.dat", levels)
    assert rx.swept_codes(tmp_path / "trim_codes.dat", 1.2) == dict(enumerate(codes, start=1))


def test_swept_codes_fail_on_a_bit_between_the_rails_or_a_short_file(tmp_path):
    levels = [0.0] * 48
    levels[7] = 0.6
    write_codes(tmp_path / "mid_rail.dat", levels)
    with pytest.raises(ValueError, match="bit 4 of receiver 2"):
        rx.swept_codes(tmp_path / "mid_rail.dat", 1.2)
    write_codes(tmp_path / "short.dat", [0.0] * 47)
    with pytest.raises(ValueError, match="columns"):
        rx.swept_codes(tmp_path / "short.dat", 1.2)
    with pytest.raises(ValueError, match="unreadable"):
        rx.swept_codes(tmp_path / "missing.dat", 1.2)


def test_session_stops_at_the_first_failed_solve():
    lines = rx.control(1.2).splitlines()
    assert lines[lines.index(".control") + 1] == "set strict_errorhandling"
    steps = [k for k, line in enumerate(lines) if line.startswith("dc rvref")]
    assert len(steps) == 6
    assert all(lines[k + 2].startswith("write step_") for k in steps)
    assert lines.index("unset dyngmin") > steps[-1]


# pulse sensitivity

def fake_receiver(monkeypatch, needs, currents):
    """A receiver that takes a pulse when its amplitude reaches needs[receiver]."""
    calls = []

    def step(folder, header, cells, vdd, threshold, amplitudes, rest=None):
        calls.append(rest)
        log = "\n".join(f"i(vdd{k}) = {value:.6e}" for k, value in currents.items())
        return {k: amplitudes[k] >= needs[k] for k in amplitudes}, log, 1.0

    monkeypatch.setattr(rx, "pulse_step", step)
    monkeypatch.setattr(rx.measure, "read_last_point", lambda path: {"v(vddr)": 1.0})
    return calls


def test_pulse_figures_take_the_worse_polarity_in_both_orders(monkeypatch):
    currents = {k: 1e-8 for k in range(1, 11)}
    needs = {k: 0.05 for k in range(1, 11)}
    needs[4], needs[9] = 0.19, 0.11  # 1 UI rising worse
    calls = fake_receiver(monkeypatch, needs, currents)
    figures, cpu = rx.pulse_figures("", "", "", 1.2, 0.6)
    assert figures["sensitivity_1ui_mv"] == pytest.approx(200.0)
    assert figures["sensitivity_1ui_rising_mv"] == pytest.approx(200.0)
    assert figures["sensitivity_1ui_falling_mv"] == pytest.approx(112.5)
    assert cpu == rx.PULSE_STEPS
    assert calls[0] is None and all(rest == {"v(vddr)": 1.0} for rest in calls[1:])

    needs[4], needs[9] = 0.11, 0.19  # 1 UI falling worse
    fake_receiver(monkeypatch, needs, currents)
    figures, _ = rx.pulse_figures("", "", "", 1.2, 0.6)
    assert figures["sensitivity_1ui_mv"] == pytest.approx(200.0)
    assert figures["sensitivity_1ui_falling_mv"] == pytest.approx(200.0)
    assert figures["sensitivity_025ui_mv"] == pytest.approx(50.0)


def test_pulse_never_taken_is_not_printed(monkeypatch):
    needs = {k: 0.05 for k in range(1, 11)}
    needs[1] = 1.0
    fake_receiver(monkeypatch, needs, {k: 1e-8 for k in range(1, 11)})
    figures, _ = rx.pulse_figures("", "", "", 1.2, 0.6)
    assert not any(name.startswith("sensitivity_025ui") for name in figures)
    assert "sensitivity_1ui_mv" in figures


def test_static_current_is_the_largest_of_each_rest_state(monkeypatch):
    currents = {k: 1e-8 for k in range(1, 11)}
    currents[2], currents[7] = 3e-6, 5e-6
    fake_receiver(monkeypatch, {k: 0.05 for k in range(1, 11)}, currents)
    figures, _ = rx.pulse_figures("", "", "", 1.2, 0.6)
    assert figures["vdd_static_low_ua"] == pytest.approx(3.0)
    assert figures["vdd_static_high_ua"] == pytest.approx(5.0)


def test_static_current_missing_from_the_log_fails(monkeypatch):
    fake_receiver(monkeypatch, {k: 0.05 for k in range(1, 11)}, {k: 1e-8 for k in range(1, 10)})
    with pytest.raises(ValueError, match="vdd10"):
        rx.pulse_figures("", "", "", 1.2, 0.6)


def test_pulse_sources_cover_every_receiver_at_its_rest_level():
    amplitudes = {k: 0.1 for k in range(1, 11)}
    text = rx.pulse_sources(0.6, amplitudes, 1.2)
    lines = [line for line in text.splitlines() if line.startswith("vsrc")]
    assert [line.split()[1] for line in lines] == [f"src{k}" for k in range(1, 11)]
    assert "0.000000e+00 0.00000" in lines[0] and "0.000000e+00 1.20000" in lines[5]
    assert ".nodeset" not in text
    text = rx.pulse_sources(0.6, amplitudes, 1.2, {"v(vddr)": 0.97, "v(src1)": 0.0, "v(vdd_rx3)": 1.2})
    assert ".nodeset v(vddr)=0.97" in text and "v(src1)" not in text and "vdd_rx3" not in text

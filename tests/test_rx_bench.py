import re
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


def search_lines():
    return [line.strip() for line in rx.search(1.2)]


def test_search_decides_on_the_last_point_of_each_settling_sweep():
    lines = search_lines()
    sweeps = [k for k, line in enumerate(lines) if line.startswith("dc rvref")]
    assert len(sweeps) == 6
    for line in (lines[k] for k in sweeps):
        start, stop = (float(word) for word in line.split()[2:4])
        assert start == rx.SHORT and stop == rx.SHORT + rx.VREF_OHMS
    for k, line in enumerate(lines):
        match = re.match(r"if high(\d)", line)
        if match:
            i = match.group(1)
            last = max(s for s in sweeps if s < k)
            defined = [n for n in range(last, k) if lines[n].startswith(f"let high{i} = ")]
            assert defined, f"high{i} is used at line {k} before the sweep at {last} sets it"
            assert "[settled]" in lines[defined[-1] - 1]
    assert lines[-1] == f"alter rvref = {rx.SHORT}"


def test_search_compares_no_bare_vectors_inside_brackets():
    # ngspice glues `(a gt b)` into one missing vector name
    for line in search_lines():
        if line.startswith("if"):
            assert not re.search(r"\(\s*[a-z_]\w*\s+(gt|lt|ne|eq)\s", line), line

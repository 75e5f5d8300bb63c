import os
import sys

import pytest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import loop  # noqa: E402

CASE = os.path.join(os.path.dirname(__file__), "cases", "loop_regulator.sp")


def netlist():
    with open(CASE) as handle:
        return handle.read()


def test_break_moves_only_the_amplifier_input_gate():
    copy, ports = loop.broken_loop(netlist())
    assert ports == ["vref", "ibias", "vddr", "nbias", "pbias", "en", "vdd", "vss"]
    lines = copy.splitlines()
    assert lines[0] == ".subckt rx_vddr_loop vref ibias vddr nbias pbias en vdd vss vlt amp_in"
    assert lines[-1] == ".ends rx_vddr_loop"
    assert "X14 mir amp_in tail vss sg13_lv_nmos w=2e-05 l=2u ng=4 as=6.8e-12 ad=3.8e-12" in lines
    assert "X121 vlt vlt vss vss sg13_lv_nmos w=3e-07 l=0.13u ng=1" in lines
    assert "X37 pg vref tail vss sg13_lv_nmos w=2e-05 l=2u ng=4" in lines
    assert "rx_afe" not in copy


def test_instance_names_every_port_and_the_break():
    _, ports = loop.broken_loop(netlist())
    assert loop.regulator(ports) == "xv vref ibias vddr nbias pbias en vdd 0 vlt amp_in rx_vddr_loop"
    with pytest.raises(ValueError, match="vtrim"):
        loop.regulator(ports[:-1] + ["vtrim", "vss"])


def test_no_or_two_amplifier_inputs_fail():
    with pytest.raises(ValueError, match="0 loop input"):
        loop.broken_loop(netlist().replace("X14 mir vlt tail", "X14 mir vlx tail"))
    with pytest.raises(ValueError, match="2 loop input"):
        loop.broken_loop(netlist().replace("X37 pg vref tail", "X37 pg vlt tail"))


def test_missing_or_repeated_regulator_fails():
    with pytest.raises(ValueError, match="0 definitions"):
        loop.broken_loop(netlist().replace(".subckt rx_vddr ", ".subckt other_vddr "))
    with pytest.raises(ValueError, match="no .ends"):
        loop.broken_loop(netlist().split(".ends rx_vddr")[0])

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import reduce_extracted  # noqa: E402

HEAD = ".subckt blk a b c vdd vss\n"
TAIL = ".ends blk\n"
FIRST = "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0\n"
SECOND = "X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=1u l=0.13u pre_layout=0\n"


def parsed(text):
    reduced, counts = reduce_extracted.reduce(text)
    devices, capacitors = {}, {}
    for line in reduced.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X"):
            nets = [t for t in tokens[1:] if "=" not in t]
            devices[tokens[0]] = (nets, dict(t.split("=") for t in tokens[1:] if "=" in t))
        elif tokens and tokens[0].startswith("C"):
            capacitors[tuple(sorted(tokens[1:3]))] = float(tokens[3])
    return devices, capacitors, counts


def test_reversed_finger_adds_its_drain_area_to_the_source():
    devices, _, counts = parsed(HEAD + FIRST + SECOND + TAIL)
    nets, params = devices["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(2e-6)
    assert params["ng"] == "2"
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(params["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert float(params["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert params["pre_layout"] == "0"
    assert counts == (2, 1, 0, 0)


def test_order_of_fingers_keeps_the_totals():
    devices, _, _ = parsed(HEAD + SECOND + FIRST + TAIL)
    nets, params = devices["X1"]
    assert nets[:3] == ["b", "g", "a"]
    assert float(params["as"]) == pytest.approx(5e-12 + 1e-12)
    assert float(params["ad"]) == pytest.approx(3e-12 + 2e-12)


def test_dummy_dropped_and_other_gate_or_width_kept_apart():
    dummy = "X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.13u pre_layout=0\n"
    other = "X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0\n"
    wider = "X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0\n"
    cap = "Cw0 a b 1.5e-16\n"
    mim = "X9 a vss cap_cmim l=10u w=10u\n"
    devices, capacitors, counts = parsed(HEAD + FIRST + dummy + other + wider + cap + mim + SECOND + TAIL)
    assert sorted(devices) == ["X0", "X3", "X4", "X9"]
    assert devices["X3"][1]["ng"] == "1" and devices["X4"][1]["ng"] == "1"
    assert capacitors == {("a", "b"): pytest.approx(1.5e-16)}
    assert counts == (5, 3, 0, 0)


# three segments a-n1-n2-c of 10, 20 and 30 um, the joints carrying capacitors
CHAIN = ("X5 n1 a vss rsil l=10u w=0.5u\n"
         "X6 n1 n2 vss rsil l=20u w=0.5u\n"
         "X7 c n2 vss rsil l=30u w=0.5u\n")


def test_series_segments_join_and_joint_capacitance_goes_to_the_ends_by_place():
    caps = "Cw0 n1 vss 6e-15\nCw1 n2 b 6e-15\nCw2 a c 1e-15\n"
    devices, capacitors, counts = parsed(HEAD + CHAIN + caps + TAIL)
    assert counts == (0, 0, 3, 1)
    (name,) = devices
    nets, params = devices[name]
    assert sorted(nets[:2]) == ["a", "c"] and nets[2:] == ["vss", "rsil"]
    assert float(params["l"]) == pytest.approx(60e-6)
    near_a = nets[0] == "a"
    assert near_a or nets[1] == "a"
    # n1 sits 10 of 60 um from a, n2 30 of 60 um
    assert capacitors[("a", "vss")] == pytest.approx(6e-15 * 50 / 60)
    assert capacitors[("c", "vss")] == pytest.approx(6e-15 * 10 / 60)
    assert capacitors[("a", "b")] == pytest.approx(6e-15 * 30 / 60)
    assert capacitors[("b", "c")] == pytest.approx(6e-15 * 30 / 60)
    assert capacitors[("a", "c")] == pytest.approx(1e-15)


def test_chain_order_in_the_file_does_not_matter():
    lines = CHAIN.splitlines(keepends=True)
    caps = "Cw0 n1 vss 6e-15\n"
    for order in (lines, lines[::-1], [lines[1], lines[2], lines[0]]):
        devices, capacitors, counts = parsed(HEAD + "".join(order) + caps + TAIL)
        assert counts == (0, 0, 3, 1)
        assert capacitors[("a", "vss")] == pytest.approx(6e-15 * 50 / 60)
        assert capacitors[("c", "vss")] == pytest.approx(6e-15 * 10 / 60)


def test_a_joint_that_a_transistor_or_port_touches_stays():
    tapped = CHAIN + "X8 n1 g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0\n"
    _, _, counts = parsed(HEAD + tapped + TAIL)
    assert counts == (1, 1, 3, 2)
    ported = ".subckt blk a n2 c vdd vss\n" + CHAIN + TAIL
    _, _, counts = parsed(ported)
    assert counts == (0, 0, 3, 2)


def test_continuation_lines_are_joined():
    split = "X0 a g b vss sg13_lv_nmos ad=1p pd=4u\n+ as=2p ps=6u w=1u l=0.13u\n"
    devices, _, _ = parsed(HEAD + split + SECOND + TAIL)
    assert devices["X0"][1]["ng"] == "2"


@pytest.mark.parametrize("text", [
    HEAD + FIRST.replace(" w=1u", "") + TAIL,
    HEAD + FIRST.replace("as=2p", "as=two") + TAIL,
    HEAD + FIRST.replace("pre_layout=0", "stray") + TAIL,
    "+ orphan\n" + HEAD + FIRST + TAIL,
    FIRST + SECOND,
    HEAD + FIRST.replace("l=0.13u", "l=0.13u ng=2") + TAIL,
    HEAD + "X5 n1 a vss rsil w=0.5u\n" + TAIL,
    HEAD + "Cw0 a b\n" + TAIL,
    HEAD + "Cw0 a b 1x\n" + TAIL,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        reduce_extracted.main(["reduce_extracted.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])


def test_floating_conductor_becomes_series_capacitance_between_its_neighbours():
    # a metal piece f tied to nothing couples 2 fF to a, 6 fF to b and 4 fF to vss
    caps = "Cw0 a f 2e-15\nCw1 f b 6e-15\nCw2 vss f 4e-15\nCw3 a b 1e-15\n"
    _, capacitors, _ = parsed(HEAD + FIRST + caps + TAIL)
    assert capacitors[("a", "b")] == pytest.approx(1e-15 + 2e-15 * 6e-15 / 12e-15)
    assert capacitors[("a", "vss")] == pytest.approx(2e-15 * 4e-15 / 12e-15)
    assert capacitors[("b", "vss")] == pytest.approx(6e-15 * 4e-15 / 12e-15)
    assert not any("f" in pair for pair in capacitors)


def test_two_floating_pieces_in_a_row_reduce_to_their_series_value():
    # a - 3 fF - f1 - 6 fF - f2 - 2 fF - b: 1 fF between a and b
    caps = "Cw0 a f1 3e-15\nCw1 f1 f2 6e-15\nCw2 f2 b 2e-15\n"
    _, capacitors, _ = parsed(HEAD + FIRST + caps + TAIL)
    assert capacitors == {("a", "b"): pytest.approx(1e-15)}


def test_a_resistor_end_or_port_is_not_floating():
    caps = "Cw0 n9 vss 1e-15\nCw1 c vss 2e-15\n"
    _, capacitors, _ = parsed(HEAD + "X5 n9 a vss rsil l=10u w=0.5u\n" + caps + TAIL)
    assert capacitors[("n9", "vss")] == pytest.approx(1e-15)
    assert capacitors[("c", "vss")] == pytest.approx(2e-15)

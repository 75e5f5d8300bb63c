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
    reduced, counts, _ = reduce_extracted.reduce(text)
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


# three strips a-n1-n2-c of 10, 20 and 30 um with their body nets r5, r6 and r7
CHAIN = ("X5 n1 a vss rsil l=10u w=0.5u\n"
         "X6 n1 n2 vss rsil l=20u w=0.5u\n"
         "X7 c n2 vss rsil l=30u w=0.5u\n")
BODIES = ("Cw0 n1 vss 6e-15\n"
          "Cw1 r5 vss 2e-15\nCw2 r5 a 1e-16\nCw3 r5 n1 1e-16\n"
          "Cw4 r6 n1 1e-16\nCw5 r6 n2 1e-16\nCw6 r6 vss 4e-15\n"
          "Cw7 r7 n2 1e-16\nCw8 r7 c 1e-16\nCw9 vss r7 6e-15\n"
          "Cw10 r5 r6 8e-16\nCw11 r7 b 4e-16\n"
          "Rfloat0 r5 0 1e15\nRfloat1 r6 0 1e15\nRfloat2 r7 0 1e15\n")


def test_strips_stay_as_drawn_and_bodies_land_on_their_ends():
    text = HEAD + CHAIN + BODIES + TAIL
    devices, capacitors, counts = parsed(text)
    reduced, _, ledger = reduce_extracted.reduce(text)
    assert counts == (0, 0, 3, 3)
    for line in CHAIN.splitlines():
        assert line in reduced.splitlines()
    assert not any(line.startswith("Rfloat") for line in reduced.splitlines())

    # body to vss left to the kit's rsil; the rest in halves onto each strip's ends
    assert capacitors == {
        ("n1", "vss"): pytest.approx(6e-15),
        ("a", "n1"): pytest.approx(0.5e-16 + 0.5e-16 + 2e-16),
        ("n1", "n2"): pytest.approx(0.5e-16 + 0.5e-16 + 2e-16),
        ("c", "n2"): pytest.approx(1e-16),
        ("a", "n2"): pytest.approx(2e-16),
        ("b", "n2"): pytest.approx(2e-16),
        ("b", "c"): pytest.approx(2e-16),
    }
    assert ledger["extracted"] == pytest.approx(19.8e-15)
    assert ledger["body_terminal"] == pytest.approx(12e-15)
    assert ledger["shorted"] == pytest.approx(5e-16)
    assert ledger["written"] == pytest.approx(7.3e-15)
    assert sum(capacitors.values()) == pytest.approx(
        ledger["extracted"] - ledger["body_terminal"] - ledger["shorted"])


def test_strip_order_in_the_file_does_not_matter():
    lines = CHAIN.splitlines(keepends=True)
    for order in (lines[::-1], [lines[1], lines[2], lines[0]]):
        _, capacitors, counts = parsed(HEAD + "".join(order) + BODIES + TAIL)
        assert counts == (0, 0, 3, 3)
        assert capacitors[("a", "n2")] == pytest.approx(2e-16)
        assert capacitors[("b", "c")] == pytest.approx(2e-16)


def test_body_under_a_wire_to_a_neighbours_end_stays_with_its_own_strip():
    # r2 lies beside both heads of X2 and under a wire of p, the far end of X1; X3 ends on vss
    strips = ("X1 p n1 vss rsil l=28u w=0.5u\n"
              "X2 n1 n2 vss rsil l=28u w=0.5u\n"
              "X3 n2 vss vss rsil l=28u w=0.5u\n")
    caps = ("Cw0 r2 n1 2e-17\nCw1 r2 n2 2e-17\nCw2 r2 p 4e-18\nCw3 r2 vss 2.5e-15\n"
            "Cw4 r3 n2 2e-17\nCw5 r3 vss 2.5e-15\n")
    text = ".subckt blk p vdd vss\n" + strips + caps + TAIL
    _, capacitors, counts = parsed(text)
    _, _, ledger = reduce_extracted.reduce(text)
    assert counts == (0, 0, 3, 2)
    assert capacitors[("n1", "p")] == pytest.approx(2e-18)
    assert capacitors[("n2", "p")] == pytest.approx(2e-18)
    assert capacitors[("n1", "n2")] == pytest.approx(2e-17)
    assert capacitors[("n2", "vss")] == pytest.approx(1e-17)
    assert ledger["body_terminal"] == pytest.approx(5e-15)


def test_body_alike_beside_two_strips_fails():
    caps = "Cw0 f a 1e-17\nCw1 f n1 1e-17\nCw2 f n2 1e-17\n"
    with pytest.raises(reduce_extracted.NetlistError):
        reduce_extracted.reduce(HEAD + CHAIN + caps + TAIL)


def test_a_joint_that_a_transistor_or_port_touches_is_kept_too():
    tapped = CHAIN + "X8 n1 g vss vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0\n"
    devices, _, counts = parsed(HEAD + tapped + TAIL)
    assert counts == (1, 1, 3, 0)
    assert {"X5", "X6", "X7", "X8"} == set(devices)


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
    HEAD + CHAIN + "Cw0 r5 a 1e-16\nCw1 r5 n1 1e-16\nRfloat0 r5 0 1e1x\n" + TAIL,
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

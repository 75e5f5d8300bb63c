import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "layout"))
import merge_fingers  # noqa: E402

HEAD = ".subckt blk a b vdd vss\n"
TAIL = ".ends blk\n"
FIRST = "X0 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0\n"
SECOND = "X1 b g a vss sg13_lv_nmos ad=3p pd=8u as=5p ps=10u w=1u l=0.13u pre_layout=0\n"


def devices(text):
    merged, _, _ = merge_fingers.merge(text)
    found = {}
    for line in merged.splitlines():
        tokens = line.split()
        if tokens and tokens[0].startswith("X") and len(tokens) > 5 and tokens[5].startswith("sg13"):
            found[tokens[0]] = (tokens[1:6], dict(t.split("=") for t in tokens[6:]))
    return found, merged


def test_reversed_finger_adds_its_drain_area_to_the_source():
    found, _ = devices(HEAD + FIRST + SECOND + TAIL)
    nets, params = found["X0"]
    assert nets == ["a", "g", "b", "vss", "sg13_lv_nmos"]
    assert float(params["w"]) == pytest.approx(2e-6)
    assert params["ng"] == "2"
    assert float(params["as"]) == pytest.approx(2e-12 + 3e-12)
    assert float(params["ad"]) == pytest.approx(1e-12 + 5e-12)
    assert float(params["ps"]) == pytest.approx(6e-6 + 8e-6)
    assert float(params["pd"]) == pytest.approx(4e-6 + 10e-6)
    assert params["pre_layout"] == "0"


def test_order_of_fingers_keeps_the_totals():
    found, _ = devices(HEAD + SECOND + FIRST + TAIL)
    nets, params = found["X1"]
    assert nets[:3] == ["b", "g", "a"]
    assert float(params["as"]) == pytest.approx(5e-12 + 1e-12)
    assert float(params["ad"]) == pytest.approx(3e-12 + 2e-12)


def test_dummy_dropped_other_gate_kept_and_capacitors_untouched():
    dummy = "X2 vss vss vss vss sg13_lv_nmos ad=1p pd=4u as=0 ps=0 w=1u l=0.13u pre_layout=0\n"
    other = "X3 a h b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0\n"
    wider = "X4 a g b vss sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.13u pre_layout=0\n"
    cap = "Cw0 a b 1.5e-16\n"
    resistor = "X5 a n1 vss rsil l=28u w=0.5u\n"
    found, merged = devices(HEAD + FIRST + dummy + other + wider + cap + resistor + SECOND + TAIL)
    assert sorted(found) == ["X0", "X3", "X4"]
    assert found["X3"][1]["ng"] == "1" and found["X4"][1]["ng"] == "1"
    assert "Cw0 a b 1.5e-16" in merged and "X5 a n1 vss rsil l=28u w=0.5u" in merged
    assert merge_fingers.merge(HEAD + FIRST + dummy + SECOND + TAIL)[1:] == (3, 1)


def test_continuation_lines_are_joined():
    split = "X0 a g b vss sg13_lv_nmos ad=1p pd=4u\n+ as=2p ps=6u w=1u l=0.13u\n"
    found, _ = devices(HEAD + split + SECOND + TAIL)
    assert found["X0"][1]["ng"] == "2"


@pytest.mark.parametrize("text", [
    HEAD + FIRST.replace(" w=1u", "") + TAIL,
    HEAD + FIRST.replace("as=2p", "as=two") + TAIL,
    HEAD + FIRST.replace("pre_layout=0", "stray") + TAIL,
    "+ orphan\n" + HEAD + FIRST + TAIL,
    FIRST + SECOND,
    HEAD + FIRST.replace("l=0.13u", "l=0.13u ng=2") + TAIL,
])
def test_garbled_netlists_fail(text):
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(text)


def test_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        merge_fingers.main(["merge_fingers.py", str(tmp_path / "none.spice"), str(tmp_path / "out.spice")])

"""Tests of the finger merge of the extracted bank_ring"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "layout"))

import merge_fingers  # noqa: E402


def devices(text):
    found = {}
    for line in text.splitlines():
        if line.startswith("XM"):
            parts = line.split()
            params = dict(item.split("=") for item in parts[6:])
            found[tuple(parts[1:5])] = params
    return found


def test_parallel_fingers_become_one_device():
    text, count, fingers = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    assert (count, fingers) == (2, 4)
    merged = devices(text)[("a", "g", "b", "vss")]
    assert merged["ng"] == "3"
    assert float(merged["w"]) == pytest.approx(6e-6)
    assert merged["l"] == "0.13u"
    assert merged["pre_layout"] == "0"


def test_reversed_finger_swaps_its_areas():
    text, _, _ = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    merged = devices(text)[("a", "g", "b", "vss")]
    assert float(merged["ad"]) == pytest.approx((0.38 + 0.38 + 0.38) * 1e-12)
    assert float(merged["as"]) == pytest.approx((0.40 + 0.50 + 0.38) * 1e-12)
    assert float(merged["ps"]) == pytest.approx((2.40 + 3.00 + 2.38) * 1e-6)


def test_other_gate_stays_apart_and_the_rest_is_kept():
    text, _, _ = merge_fingers.merge((CASES / "extracted_fingers.spice").read_text())
    alone = devices(text)[("a", "vss", "b", "vss")]
    assert alone["ng"] == "1"
    assert float(alone["w"]) == pytest.approx(2e-6)
    assert "X4 a b cap_cmim l=5u w=5u" in text
    assert "C0 a vss 1.5e-15" in text


def test_garbled_value_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge((CASES / "extracted_garbled.spice").read_text())


def test_netlist_without_transistors_fails():
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge(".subckt cell a b\nC0 a b 1f\n.ends cell\n")


def resistors(text):
    return {line.split()[0]: line.split() for line in text.splitlines() if " rppd " in line}


def test_long_chain_keeps_its_end_bodies_and_one_middle_body():
    text, chains, bodies = merge_fingers.merge_chains((CASES / "extracted_chain.spice").read_text())
    assert (chains, bodies) == (1, 3)
    found = resistors(text)
    assert sorted(found) == ["X0", "X1", "X4", "X5", "X6", "X7"]
    assert found["X1"][1:5] == ["j1", "j4", "vss", "rppd"]
    assert merge_fingers.value(found["X1"][5].split("=")[1]) == pytest.approx(61.8e-6)


def test_middle_joint_capacitors_move_to_the_nearer_joint():
    text, _, _ = merge_fingers.merge_chains((CASES / "extracted_chain.spice").read_text())
    assert "C0 j1 vss 2e-15" in text
    assert "C1 j1 sw 1e-15" in text
    assert "C3 j1 vss 4e-15" in text
    assert "j2" not in text and "j3" not in text
    assert "C2 j4 j1 3e-15" in text
    assert "Rfloat1 j1 0 1e15" in text


def test_short_chain_and_transistors_stay():
    text, _, _ = merge_fingers.merge_chains((CASES / "extracted_chain.spice").read_text())
    assert "X6 k1 k2 vss rppd l=10u w=0.5u" in text
    assert "C4 k1 vss 5e-15" in text
    assert "X8 sw off vss vss sg13_lv_nmos" in text


def test_chain_through_a_transistor_is_not_merged():
    case = (CASES / "extracted_chain.spice").read_text().replace("X8 sw off", "X8 j2 off")
    text, chains, _ = merge_fingers.merge_chains(case)
    assert chains == 0
    assert sorted(resistors(text)) == ["X0", "X1", "X2", "X3", "X4", "X5", "X6", "X7"]


def test_resistor_with_garbled_length_fails():
    case = (CASES / "extracted_chain.spice").read_text().replace("X2 j3 j2 vss rppd l=20.6u", "X2 j3 j2 vss rppd l=abc")
    with pytest.raises(merge_fingers.NetlistError):
        merge_fingers.merge_chains(case)

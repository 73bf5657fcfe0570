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

"""Tests of the pump testbench's edge-rate figure"""

import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pump  # noqa: E402

SLOW_EDGES = {"0p3": 12.0, "0p575": 9.5, "0p85": 4.0}
FAST_EDGES = {"0p3": 10.0, "0p575": 7.5, "0p85": 8.0}


def test_largest_shift_known_answer():
    print("largest shift of three held vtune points", flush=True)
    assert pump.largest_shift(SLOW_EDGES, FAST_EDGES) == pytest.approx(4.0)


def test_largest_shift_catches_a_doubled_change():
    doubled = {key: 2 * value - FAST_EDGES[key] for key, value in SLOW_EDGES.items()}
    assert pump.largest_shift(doubled, FAST_EDGES) == pytest.approx(8.0)


def test_largest_shift_in_either_order():
    assert pump.largest_shift(FAST_EDGES, SLOW_EDGES) == pytest.approx(4.0)
    reordered = dict(reversed(list(SLOW_EDGES.items())))
    assert pump.largest_shift(reordered, FAST_EDGES) == pytest.approx(4.0)


def test_largest_shift_keeps_the_sign_out():
    falling = {key: -value for key, value in FAST_EDGES.items()}
    rising = {key: -value for key, value in SLOW_EDGES.items()}
    assert pump.largest_shift(rising, falling) == pytest.approx(4.0)


@pytest.mark.parametrize("slow, fast", [
    ({}, {}),
    ({"0p3": 12.0, "0p575": 9.5}, FAST_EDGES),
    (SLOW_EDGES, {"0p3": 10.0, "0p575": 7.5, "0p9": 8.0}),
    ({"0p3": float("nan"), "0p575": 9.5, "0p85": 4.0}, FAST_EDGES),
    ({"0p3": "12 ps", "0p575": 9.5, "0p85": 4.0}, FAST_EDGES),
    (SLOW_EDGES, {"0p3": None, "0p575": 7.5, "0p85": 8.0}),
])
def test_largest_shift_rejects_missing_or_garbled_runs(slow, fast):
    with pytest.raises(measure.MeasurementError):
        pump.largest_shift(slow, fast)


def test_direct_reference_holds_the_mid_crossing():
    body = (ROOT / "benches" / "pump.cir").read_text()
    for edge in pump.EDGES:
        text = pump.direct_reference(body, edge, 40e-12)
        line = next(line for line in text.splitlines() if line.startswith("vref "))
        start, rise = (float(value) for value in line.split()[5:7])
        assert start + rise / 2 == pytest.approx(1.065e-9)
        assert "xbufref" not in text
        assert text.count("rsource") == len(pump.VTUNE)


def test_direct_reference_fails_on_a_changed_deck():
    with pytest.raises(measure.MeasurementError):
        pump.direct_reference("vref refs 0 pulse(0 1.2 1n 50p 50p 2.45n 5n)\n", 20e-12)

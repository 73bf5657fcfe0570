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


# DC sweep of the idle and UP copies at 0.3, 0.575 and 0.85 V
SWEEP = {"out": [0.3, 0.575, 0.85], "dump": [0.3012, 0.5735, 0.8505],
         "source_vds": [0.45, 0.32, 0.25], "source_vdsat": [0.20, 0.21, 0.22]}


def sweep_with(**columns):
    sweep = dict(SWEEP)
    sweep.update(columns)
    return sweep


def test_dump_offsets_known_answer():
    print("dump offsets of a sweep with known steps", flush=True)
    offsets = pump.dump_offsets(SWEEP)
    assert list(offsets) == list(pump.VTUNE)
    assert offsets["0p3"] == pytest.approx(1.2)
    assert offsets["0p575"] == pytest.approx(-1.5)
    assert offsets["0p85"] == pytest.approx(0.5)


def test_dump_below_out_reads_negative():
    offsets = pump.dump_offsets(sweep_with(dump=[0.298, 0.575, 0.85]))
    assert offsets["0p3"] == pytest.approx(-2.0)


@pytest.mark.parametrize("steps", [(3e-3, 1e-3, -0.5e-3), (-0.5e-3, 1e-3, -3e-3)])
def test_largest_dump_offset_in_either_order(steps):
    dump = [level + step for level, step in zip(SWEEP["out"], steps)]
    offsets = pump.dump_offsets(sweep_with(dump=dump))
    assert measure.worst_magnitude(list(offsets.values())) == pytest.approx(3.0)


@pytest.mark.parametrize("columns", [
    {"dump": None},
    {"dump": [0.3012, float("nan"), 0.8505]},
    {"dump": [0.3012, 0.5735]},
    {"dump": ["0.3", "dump", "0.85"]},
    {"out": [0.85, 0.575, 0.3]},
])
def test_dump_offsets_reject_missing_or_garbled_sweeps(columns):
    with pytest.raises(measure.MeasurementError):
        pump.dump_offsets(sweep_with(**columns))


def test_source_margin_known_answer():
    print("UP source margin at the top of the range", flush=True)
    assert pump.source_margin(SWEEP) == pytest.approx(30.0)


def test_source_margin_reads_the_top_point():
    assert pump.source_margin(SWEEP, "0p3") == pytest.approx(250.0)
    reversed_columns = sweep_with(source_vds=[0.25, 0.32, 0.45], source_vdsat=[0.22, 0.21, 0.20])
    assert pump.source_margin(reversed_columns) == pytest.approx(250.0)


def test_source_margin_in_triode_is_negative():
    assert pump.source_margin(sweep_with(source_vds=[0.45, 0.32, 0.19])) == pytest.approx(-30.0)


@pytest.mark.parametrize("columns", [
    {"source_vdsat": None},
    {"source_vds": [0.45, 0.32, float("inf")]},
    {"source_vdsat": [0.20, 0.21]},
    {"source_vdsat": [0.20, 0.21, 0.0]},
    {"out": [0.85, 0.575, 0.3]},
])
def test_source_margin_rejects_missing_or_garbled_sweeps(columns):
    with pytest.raises(measure.MeasurementError):
        pump.source_margin(sweep_with(**columns))

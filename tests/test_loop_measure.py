"""Tests of the loop bench's own measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import characterise
import measure

CASES = Path(__file__).resolve().parent / "cases"
CAPS = {"zero": 10e-12, "cp_out": 1e-12, "vtune": 0.5e-12}


def ramp_data(steps):
    """Filter node voltages that step by the given amounts at 5 ns."""
    t = np.linspace(0, 10e-9, 1001)
    data = {"time": t}
    for node, step in steps.items():
        data[node] = 0.5 + step * (t > 5e-9)
    return data


def test_filter_capacitance_reads_mim_area():
    caps = characterise.filter_capacitance(CASES / "lf_netlist.spice")
    assert caps["zero"] == pytest.approx(1.5e-3 * 200 * 4 * 1e-12)
    assert caps["cp_out"] == pytest.approx(0.15e-12)
    assert caps["vtune"] == pytest.approx(0.03e-12)


def test_filter_capacitance_rejects_other_netlist(tmp_path):
    netlist = tmp_path / "other.spice"
    netlist.write_text("XC1 a vss cap_cmim w=1e-6 l=1e-6 m=1\n")
    with pytest.raises(measure.MeasurementError):
        characterise.filter_capacitance(netlist)


def test_filter_charge_known_answer_and_sign():
    up = ramp_data({"zero": 1e-3, "cp_out": 2e-3, "vtune": 4e-3})
    down = ramp_data({"zero": -1e-3, "cp_out": -2e-3, "vtune": -4e-3})
    expected = 10e-12 * 1e-3 + 1e-12 * 2e-3 + 0.5e-12 * 4e-3
    assert characterise.filter_charge(up, CAPS, 4e-9, 6e-9) == pytest.approx(expected)
    assert characterise.filter_charge(down, CAPS, 4e-9, 6e-9) == pytest.approx(-expected)


def test_filter_charge_weights_each_node_by_its_capacitance():
    only_zero = ramp_data({"zero": 1e-3, "cp_out": 0.0, "vtune": 0.0})
    only_vtune = ramp_data({"zero": 0.0, "cp_out": 0.0, "vtune": 1e-3})
    assert characterise.filter_charge(only_zero, CAPS, 4e-9, 6e-9) == pytest.approx(10e-15)
    assert characterise.filter_charge(only_vtune, CAPS, 4e-9, 6e-9) == pytest.approx(0.5e-15)


def test_filter_charge_rejects_empty_window_and_garbled_node():
    data = ramp_data({"zero": 1e-3, "cp_out": 0.0, "vtune": 0.0})
    with pytest.raises(measure.MeasurementError):
        characterise.filter_charge(data, CAPS, 20e-9, 21e-9)
    data["vtune"] = data["vtune"].copy()
    data["vtune"][10] = np.nan
    with pytest.raises(measure.MeasurementError):
        characterise.filter_charge(data, CAPS, 4e-9, 6e-9)
    del data["cp_out"]
    with pytest.raises(KeyError):
        characterise.filter_charge(data, CAPS, 4e-9, 6e-9)


def test_reference_pwl_rises_at_the_edges():
    text = characterise.reference_pwl([1e-9, 6e-9], 1.2, 10e-9)
    values = [float(x) for x in text.split()]
    times, levels = values[0::2], values[1::2]
    assert times == sorted(times)
    t = np.array(times)
    v = np.array(levels)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises == pytest.approx([1.025e-9, 6.025e-9])
    assert falls == pytest.approx([3.525e-9, 8.525e-9])
    assert times[-1] == pytest.approx(10e-9)


def test_reference_pwl_keeps_close_edges_apart():
    text = characterise.reference_pwl([1.0e-9, 3.6e-9, 8.6e-9], 1.2, 12e-9)
    values = [float(x) for x in text.split()]
    times = np.array(values[0::2])
    assert np.all(np.diff(times) >= 0)
    rises = measure.crossings(times, np.array(values[1::2]), 0.6, "rise")
    assert rises == pytest.approx([1.025e-9, 3.625e-9, 8.625e-9])


def test_overshoot_agreement_known_answer_in_both_orders():
    model_ps = np.array([500.0, 300.0, -50.0, -120.0, -20.0, 0.0])
    transistor_ps = np.array([480.0, 250.0, -150.0, -96.0, 10.0, 0.0])
    pct, points = characterise.overshoot_agreement(model_ps, transistor_ps, cycles=1)
    assert pct == pytest.approx(24.0)
    assert points == pytest.approx(31.25 - 24.0)
    pct, back = characterise.overshoot_agreement(transistor_ps, model_ps, cycles=1)
    assert pct == pytest.approx(31.25)
    assert back == pytest.approx(points)


def test_overshoot_agreement_reads_a_negative_step_by_its_sign():
    # a lead overshoots upward, so the same swings after a lag count only below zero
    lead = np.array([-400.0, -100.0, 60.0, -10.0])
    pct, points = characterise.overshoot_agreement(np.append(lead, 0.0), np.array([-400.0, -100.0, 110.0, -10.0, 0.0]), cycles=1)
    assert pct == pytest.approx(15.0)
    assert points == pytest.approx(12.5)
    pct, _ = characterise.overshoot_agreement(np.append(-lead, 0.0), np.append(-lead, 0.0), cycles=1)
    assert pct == pytest.approx(15.0)
    pct, _ = characterise.overshoot_agreement(np.array([400.0, 100.0, 60.0, -10.0, 0.0]), np.append(-lead, 0.0), cycles=1)
    assert pct == pytest.approx(2.5)


def test_overshoot_agreement_refuses_a_broken_sequence():
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_agreement(np.array([500.0, np.nan, -20.0]), np.array([500.0, -20.0, 0.0]), cycles=1)
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_agreement(np.array([500.0, -20.0]), np.array([0.0, 0.0]), cycles=1)
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_agreement(np.array([]), np.array([500.0, -20.0]), cycles=1)


def test_overshoot_agreement_reads_past_each_settled_error():
    # the transistors settle at -20 ps, so their swing to -80 ps is 60 ps past it on a 520 ps step
    transistor_ps = np.array([500.0, 200.0, -80.0, -30.0, -20.0, -20.0])
    model_ps = np.array([500.0, 200.0, -50.0, -5.0, 0.0, 0.0])
    pct, points = characterise.overshoot_agreement(model_ps, transistor_ps, cycles=2)
    assert pct == pytest.approx(10.0)
    assert points == pytest.approx(60 / 520 * 100 - 10.0)
    _, back = characterise.overshoot_agreement(transistor_ps, model_ps, cycles=2)
    assert back == pytest.approx(points)
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_agreement(model_ps[:2], transistor_ps, cycles=2)


def test_tail_change_known_answer_and_sign():
    decaying = 5.0 * np.exp(-np.arange(60) / 10.0) - 3.0
    assert characterise.tail_change(decaying) == pytest.approx(decaying[-1] - decaying[-20])
    assert characterise.tail_change(decaying) < 0
    assert characterise.tail_change(-decaying) > 0
    assert characterise.tail_change(np.full(30, -8.4)) == 0.0


def test_tail_change_refuses_a_short_or_broken_run():
    with pytest.raises(measure.MeasurementError):
        characterise.tail_change(np.zeros(19))
    broken = np.zeros(40)
    broken[-3] = np.nan
    with pytest.raises(measure.MeasurementError):
        characterise.tail_change(broken)


def test_overshoot_reads_past_a_settled_error_given_apart():
    # a 500 ps step that swings to -60 ps and ends at -10 ps on its tail, where the deck settles at -3 ps
    offsets = [500.0, 200.0, -60.0, -30.0, -10.0]
    assert characterise.overshoot_pct(offsets, -3.0) == pytest.approx(57 / 503 * 100)
    assert characterise.overshoot_pct(offsets, -10.0) == pytest.approx(50 / 510 * 100)

"""Tests of the quadrature and oscillator-start measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

F_VCO = 6.4e9
PERIOD = 1 / F_VCO


def pairs(cycles, lag_deg, i_swing=0.4, q_swing=0.4, steps=200):
    t = np.arange(int(cycles * steps) + 1) * (PERIOD / steps)
    i_pair = i_swing * np.sin(2 * np.pi * F_VCO * t)
    q_pair = q_swing * np.sin(2 * np.pi * F_VCO * t - np.radians(lag_deg))
    return t, i_pair, q_pair


# lag of the output pairs with an amplitude floor

@pytest.mark.parametrize("lag", [90.0, 87.0, 270.0])
def test_pair_lag_reads_the_lag(lag):
    t, i_pair, q_pair = pairs(30, lag)
    assert measure.pair_lag_deg(t, i_pair, q_pair, 0.1) == pytest.approx(lag, abs=0.1)


def test_pair_lag_of_swapped_pairs_is_the_other_direction():
    t, i_pair, q_pair = pairs(30, 90.0)
    assert measure.pair_lag_deg(t, q_pair, i_pair, 0.1) == pytest.approx(270.0, abs=0.1)


def test_pair_lag_reads_an_offset_as_a_receiver_would():
    # an offset of 0.05 V on a 0.4 V swing moves the zero crossing by asin(0.125) = 7.18 deg
    t, i_pair, q_pair = pairs(30, 90.0)
    assert measure.pair_lag_deg(t, i_pair + 0.05, q_pair, 0.1) == pytest.approx(97.18, abs=0.1)
    assert measure.pair_lag_deg(t, i_pair, q_pair + 0.05, 0.1) == pytest.approx(82.82, abs=0.1)


def test_pair_lag_does_not_depend_on_where_a_window_cuts_the_cycle():
    t, i_pair, q_pair = pairs(31.6, 90.0)
    for start in np.linspace(0, PERIOD, 7):
        keep = t >= start
        assert measure.pair_lag_deg(t[keep], i_pair[keep], q_pair[keep], 0.1) == pytest.approx(90.0, abs=0.05)


def test_a_residue_of_the_antiphase_mode_reads_as_not_settled():
    # the 0/180 pair's difference is a 1e-4 residue whose crossings alone would read about 45 deg
    t, i_pair, q_pair = pairs(30, 45.0, i_swing=1e-4)
    assert measure.phase_lag_deg(t, i_pair, q_pair, 0.0, 0.0) == pytest.approx(45.0, abs=0.5)
    lag = measure.pair_lag_deg(t, i_pair, q_pair, 0.2)
    assert lag is None
    assert measure.start_error_deg([lag, lag, lag], 0.5) == 180.0


@pytest.mark.parametrize("swing", [(1e-4, 0.4), (0.4, 1e-4)])
def test_pair_lag_floor_holds_for_either_pair(swing):
    t, i_pair, q_pair = pairs(30, 90.0, *swing)
    assert measure.pair_lag_deg(t, i_pair, q_pair, 0.2) is None


def test_pair_lag_refuses_an_unlocked_pair():
    t, i_pair, _ = pairs(60, 90.0, steps=100)
    q_pair = 0.4 * np.sin(2 * np.pi * 1.37 * F_VCO * t)
    assert measure.pair_lag_deg(t, i_pair, q_pair, 0.1) is None


@pytest.mark.parametrize("floor", [0.0, -0.1, np.nan, "x"])
def test_pair_lag_rejects_a_bad_floor(floor):
    t, i_pair, q_pair = pairs(30, 90.0)
    with pytest.raises(ValueError):
        measure.pair_lag_deg(t, i_pair, q_pair, floor)


def test_pair_lag_rejects_garbled_input():
    t, i_pair, q_pair = pairs(30, 90.0)
    with pytest.raises(ValueError):
        measure.pair_lag_deg(t, i_pair[:-1], q_pair, 0.1)
    with pytest.raises(ValueError):
        measure.pair_lag_deg(t, np.where(t > t[10], np.nan, i_pair), q_pair, 0.1)
    with pytest.raises(ValueError):
        measure.pair_lag_deg(None, i_pair, q_pair, 0.1)


# settling of a start from successive windows

def test_lag_difference_wraps():
    assert measure.lag_difference_deg(359.8, 0.1) == pytest.approx(0.3)
    assert measure.lag_difference_deg(0.1, 359.8) == pytest.approx(0.3)
    assert measure.lag_difference_deg(80.0, 100.0) == pytest.approx(20.0)


def test_settled_lag_finds_the_first_agreeing_pair():
    assert measure.settled_lag([60.0, 85.0, 89.8, 90.1, 90.0], 0.5) == 3
    assert measure.settled_lag([60.0, 85.0, 89.0, 90.0], 0.5) is None


def test_settled_lag_skips_windows_without_a_lag():
    assert measure.settled_lag([None, None, 90.0, None, 90.0, 90.2], 0.5) == 5


def test_start_error_of_a_settled_start_reads_its_later_window():
    assert measure.start_error_deg([120.0, 92.0, 92.3], 0.5) == pytest.approx(2.3)
    assert measure.start_error_deg([120.0, 88.3, 88.0], 0.5) == pytest.approx(2.0)
    assert measure.start_error_deg([270.0, 270.0], 0.5) == pytest.approx(180.0)


def test_start_error_of_a_drifting_start_is_180():
    assert measure.start_error_deg([90.0, 91.0, 92.0, 93.0], 0.5) == 180.0
    assert measure.start_error_deg([], 0.5) == 180.0


def test_worst_start_in_either_order():
    errors = [measure.start_error_deg(lags, 0.5) for lags in ([90.0, 91.0, 93.0], [89.0, 89.1])]
    assert measure.worst_magnitude(errors) == 180.0
    assert measure.worst_magnitude(errors[::-1]) == 180.0


def test_settled_lag_rejects_garbled_lags():
    with pytest.raises(ValueError):
        measure.settled_lag(None, 0.5)
    with pytest.raises(ValueError):
        measure.settled_lag([90.0, "x"], 0.5)


# settling time from the lag of each cycle

def decaying_lag(final, start, tau, cycles=200, steps=100):
    t = np.arange(int(cycles * steps) + 1) * (PERIOD / steps)
    lag = final + (start - final) * np.exp(-t / tau)
    i_pair = 0.4 * np.sin(2 * np.pi * F_VCO * t)
    q_pair = 0.4 * np.sin(2 * np.pi * F_VCO * t - np.radians(lag))
    return t, i_pair, q_pair


def test_cycle_lags_follow_the_lag():
    t, i_pair, q_pair = decaying_lag(90.0, 120.0, 2e-9)
    times, lags = measure.cycle_lags_deg(t, i_pair, q_pair)

    # each reading is the lag where the Q pair crosses, within half a period of the I crossing
    early = 90.0 + 30.0 * np.exp(-times / 2e-9)
    late = 90.0 + 30.0 * np.exp(-(times + PERIOD / 2) / 2e-9)
    assert np.all((lags <= early + 0.05) & (lags >= late - 0.05))
    assert lags[0] > 115.0
    assert lags[-1] == pytest.approx(90.0, abs=0.1)
    assert np.all(np.diff(times) > 0)


@pytest.mark.parametrize("start", [120.0, 60.0])
def test_settle_time_of_an_exponential_approach(start):
    # within 1 degree of the final lag after tau * ln(30) = 6.8 ns, plus part of the 8-cycle mean
    t, i_pair, q_pair = decaying_lag(90.0, start, 2e-9)
    times, lags = measure.cycle_lags_deg(t, i_pair, q_pair)
    assert 6.8e-9 <= measure.settle_time(times, lags, 90.0, 1.0) <= 7.8e-9


def test_settle_time_near_zero_wraps():
    t, i_pair, q_pair = decaying_lag(0.5, 30.5, 2e-9)
    times, lags = measure.cycle_lags_deg(t, i_pair, q_pair)
    assert 6.8e-9 <= measure.settle_time(times, lags, 0.5, 1.0) <= 7.8e-9


def test_settle_time_refuses_a_lag_that_never_arrives():
    t, i_pair, q_pair = decaying_lag(90.0, 120.0, 20e-9)
    times, lags = measure.cycle_lags_deg(t, i_pair, q_pair)
    with pytest.raises(ValueError):
        measure.settle_time(times, lags, 90.0, 1.0)


def test_settle_time_rejects_garbled_input():
    with pytest.raises(ValueError):
        measure.settle_time([1.0, 2.0], [90.0], 90.0, 1.0)
    with pytest.raises(ValueError):
        measure.settle_time([1.0, 2.0], [90.0, 90.0], 90.0, 1.0)
    with pytest.raises(ValueError):
        measure.cycle_lags_deg([0.0, 1.0, 2.0], [0.0, 1.0], [0.0, 1.0, 0.0])


# growth rate of a small start

@pytest.mark.parametrize("rate", [2e9, -0.5e9])
def test_growth_rate_of_an_exponential_envelope(rate):
    t = np.arange(0, 3e-9, PERIOD / 100)
    v = 1e-3 * np.exp(rate * t) * np.sin(2 * np.pi * F_VCO * t)
    assert measure.growth_rate(t, v, PERIOD, 0.2e-9, 2.5e-9) == pytest.approx(rate, rel=0.03)


def test_growth_rate_ignores_an_offset():
    t = np.arange(0, 3e-9, PERIOD / 100)
    v = 0.6 + 1e-3 * np.exp(1e9 * t) * np.sin(2 * np.pi * F_VCO * t)
    assert measure.growth_rate(t, v, PERIOD, 0.2e-9, 2.5e-9) == pytest.approx(1e9, rel=0.03)


def test_growth_rate_rejects_bad_input():
    t = np.arange(0, 3e-9, PERIOD / 100)
    v = 1e-3 * np.sin(2 * np.pi * F_VCO * t)
    with pytest.raises(ValueError):
        measure.growth_rate(t, v, PERIOD, 0.2e-9, 0.4e-9)
    with pytest.raises(ValueError):
        measure.growth_rate(t, np.zeros(t.size), PERIOD, 0.2e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.growth_rate(t, v, -PERIOD, 0.2e-9, 2.5e-9)
    with pytest.raises(ValueError):
        measure.growth_rate(t, v[:-1], PERIOD, 0.2e-9, 2.5e-9)


# ngspice in pipe mode

def test_session_steps_a_run_and_reads_its_output(tmp_path):
    deck = "* rc\nv1 a 0 pulse(0 1 0 1p 1p 1 2)\nr1 a b 1k\nc1 b 0 1p\n.end\n"
    session = spice.Session(tmp_path, "rc", deck)
    session.command("stop when time > 1n")
    session.command("tran 1p 5n")
    session.command("wrdata first.txt v(b)")
    session.command("delete all")
    session.command("resume")
    session.command("wrdata second.txt v(b)")
    session.close()
    first = spice.read_wrdata(tmp_path / "first.txt", ["v(b)"])
    second = spice.read_wrdata(tmp_path / "second.txt", ["v(b)"])
    assert first["time"][-1] == pytest.approx(1e-9, rel=0.01)
    assert second["time"][-1] == pytest.approx(5e-9, rel=1e-6)
    assert second["v(b)"][-1] == pytest.approx(1 - np.exp(-5), abs=0.01)


def test_session_fails_on_a_broken_deck(tmp_path):
    deck = "* broken\nv1 a 0 1\nx1 a 0 nokit_missing_model\n.end\n"
    with pytest.raises(spice.SimulationError):
        session = spice.Session(tmp_path, "broken", deck)
        session.command("tran 1p 1n")
        session.close()

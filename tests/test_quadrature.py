"""Tests of the quadrature and oscillator-start measurements"""

import re
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import quadrature  # noqa: E402
import spice  # noqa: E402

F_VCO = 6.4e9
PERIOD = 1 / F_VCO


def pairs(cycles, lag_deg, i_swing=0.4, q_swing=0.4, steps=200):
    t = np.arange(int(cycles * steps) + 1) * (PERIOD / steps)
    i_pair = i_swing * np.sin(2 * np.pi * F_VCO * t)
    q_pair = q_swing * np.sin(2 * np.pi * F_VCO * t - np.radians(lag_deg))
    return t, i_pair, q_pair


def edges(cycles=30, i_fall=180.0, q_rise=90.0, q_fall=270.0, swing=0.4, ramp=20.0, steps=200):
    """I and Q pairs as trapezoids that cross zero at the given phases, I rising at 0 degrees."""
    t = np.arange(int(cycles * steps) + 1) * (PERIOD / steps)
    phase = 360.0 * t / PERIOD

    def trapezoid(rise, fall):
        fall = fall if fall > rise else fall + 360.0
        shape = np.array([rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2])
        corners = np.concatenate([shape + 360.0 * k for k in range(-2, cycles + 2)])
        levels = np.tile([-swing, swing, swing, -swing], cycles + 4)
        return np.interp(phase, corners, levels)

    return t, trapezoid(0.0, i_fall), trapezoid(q_rise, q_fall)


# four edge spacings and duty cycles with an amplitude floor

def test_spacings_of_ideal_pairs():
    t, i_pair, q_pair = edges()
    window = measure.pair_spacings(t, i_pair, q_pair, 0.1)
    assert window["spacings"] == pytest.approx((90.0, 90.0, 90.0, 90.0), abs=0.05)
    assert window["duty"] == pytest.approx((50.0, 50.0), abs=0.02)
    assert measure.spacing_error_deg(window["spacings"]) < 0.05


def test_an_error_on_the_falling_edges_alone_reads_in_full():
    # Q falls 3 degrees late, so only the two spacings around its falling edge move
    t, i_pair, q_pair = edges(q_fall=273.0)
    window = measure.pair_spacings(t, i_pair, q_pair, 0.1)
    assert window["spacings"] == pytest.approx((90.0, 90.0, 93.0, 87.0), abs=0.05)
    assert measure.spacing_error_deg(window["spacings"]) == pytest.approx(3.0, abs=0.1)
    assert window["duty"] == pytest.approx((50.0, 50.833), abs=0.02)


def test_an_early_falling_edge_of_the_i_pair_reads_in_full():
    t, i_pair, q_pair = edges(i_fall=177.0)
    window = measure.pair_spacings(t, i_pair, q_pair, 0.1)
    assert window["spacings"] == pytest.approx((90.0, 87.0, 93.0, 90.0), abs=0.05)
    assert measure.spacing_error_deg(window["spacings"]) == pytest.approx(3.0, abs=0.1)
    assert window["duty"] == pytest.approx((49.167, 50.0), abs=0.02)


def test_an_offset_moves_both_edges_of_its_pair():
    # 0.05 V on a 0.4 V sine moves each crossing by asin(0.125) = 7.18 deg, the rise early and the fall late
    t = np.arange(30 * 200 + 1) * (PERIOD / 200)
    i_pair = 0.4 * np.sin(2 * np.pi * F_VCO * t)
    q_pair = 0.4 * np.sin(2 * np.pi * F_VCO * t - np.pi / 2) + 0.05
    window = measure.pair_spacings(t, i_pair, q_pair, 0.1)
    assert window["spacings"] == pytest.approx((82.82, 97.18, 97.18, 82.82), abs=0.05)
    assert window["duty"][1] == pytest.approx(50.0 + 2 * 7.18 / 3.6, abs=0.03)


def test_a_swapped_q_pair_reads_its_true_spacing():
    # clk90_p and clk90_n exchanged turn Q over, so it rises at 273 and falls at 90 degrees
    t, i_pair, q_pair = edges(q_fall=273.0)
    window = measure.pair_spacings(t, i_pair, -q_pair, 0.1)
    assert window["spacings"] == pytest.approx((273.0, 267.0, 270.0, 270.0), abs=0.05)
    assert measure.spacing_error_deg(window["spacings"]) == pytest.approx(180.0, abs=0.1)


def test_exchanged_i_and_q_read_their_true_spacing():
    t, i_pair, q_pair = edges(q_fall=273.0)
    window = measure.pair_spacings(t, q_pair, i_pair, 0.1)
    assert window["spacings"] == pytest.approx((270.0, 273.0, 267.0, 270.0), abs=0.05)
    assert measure.spacing_error_deg(window["spacings"]) == pytest.approx(180.0, abs=0.1)


@pytest.mark.parametrize("q_rise, q_fall", [(92.0, 272.5), (92.5, 272.0)])
def test_the_worst_spacing_in_either_order(q_rise, q_fall):
    t, i_pair, q_pair = edges(q_rise=q_rise, q_fall=q_fall)
    window = measure.pair_spacings(t, i_pair, q_pair, 0.1)
    assert measure.spacing_error_deg(window["spacings"]) == pytest.approx(2.5, abs=0.05)


def test_spacing_error_picks_the_worst_in_either_order():
    spacings = [92.0, 88.5, 90.0, 89.5]
    assert measure.spacing_error_deg(spacings) == pytest.approx(2.0)
    assert measure.spacing_error_deg(spacings[::-1]) == pytest.approx(2.0)
    assert measure.spacing_error_deg([90.0, 90.0, 270.0, 90.0]) == pytest.approx(180.0)


def test_spacings_do_not_depend_on_where_a_window_cuts_the_cycle():
    t, i_pair, q_pair = edges(cycles=32, q_fall=273.0)
    for start in np.linspace(0, PERIOD, 7):
        keep = t >= start
        window = measure.pair_spacings(t[keep], i_pair[keep], q_pair[keep], 0.1)
        assert window["spacings"] == pytest.approx((90.0, 90.0, 93.0, 87.0), abs=0.05)


def test_spacings_follow_the_local_period():
    # the frequency falls 6 % over the window while each edge keeps its phase
    t = np.arange(30 * 400 + 1) * (PERIOD / 400)
    cycles = F_VCO * t * (1 - 0.03 * t / t[-1])
    i_pair = 0.4 * np.sin(2 * np.pi * cycles)
    q_pair = 0.4 * np.sin(2 * np.pi * cycles - np.pi / 2)
    window = measure.pair_spacings(t, i_pair, q_pair, 0.1)
    assert window["spacings"] == pytest.approx((90.0, 90.0, 90.0, 90.0), abs=0.2)


def test_a_residue_of_the_antiphase_mode_reads_as_not_settled():
    # the 0/180 pair's difference is a 1e-4 residue whose crossings alone would read about 45 deg
    t, i_pair, q_pair = pairs(30, 45.0, i_swing=1e-4)
    assert measure.phase_lag_deg(t, i_pair, q_pair, 0.0, 0.0) == pytest.approx(45.0, abs=0.5)
    window = measure.pair_spacings(t, i_pair, q_pair, 0.2)
    assert window is None
    assert measure.start_error_deg([window, window, window], 0.5) == 180.0


@pytest.mark.parametrize("swing", [(1e-4, 0.4), (0.4, 1e-4)])
def test_floor_holds_for_either_pair(swing):
    t, i_pair, q_pair = pairs(30, 90.0, *swing)
    assert measure.pair_spacings(t, i_pair, q_pair, 0.2) is None


def test_an_unlocked_pair_reads_no_spacings():
    t, i_pair, _ = pairs(60, 90.0, steps=100)
    q_pair = 0.4 * np.sin(2 * np.pi * 1.37 * F_VCO * t)
    assert measure.pair_spacings(t, i_pair, q_pair, 0.1) is None


@pytest.mark.parametrize("which", [0, 1])
def test_a_flat_output_fails(which):
    t, i_pair, q_pair = edges()
    flat = np.full(t.size, 0.3)
    arguments = [i_pair, q_pair]
    arguments[which] = flat
    with pytest.raises(measure.MeasurementError, match="flat"):
        measure.pair_spacings(t, *arguments, 0.1)


@pytest.mark.parametrize("floor", [0.0, -0.1, np.nan, "x"])
def test_spacings_reject_a_bad_floor(floor):
    t, i_pair, q_pair = edges()
    with pytest.raises(ValueError):
        measure.pair_spacings(t, i_pair, q_pair, floor)


def test_spacings_reject_a_missing_or_garbled_input():
    t, i_pair, q_pair = edges()
    for arguments in ((t, i_pair, None), (None, i_pair, q_pair), (t, i_pair[:-1], q_pair),
                      (t, np.where(t > t[10], np.nan, i_pair), q_pair), (t, i_pair, ["x"] * t.size),
                      (t, i_pair, q_pair[:, None] * np.ones(2))):
        with pytest.raises(ValueError):
            measure.pair_spacings(*arguments, 0.1)
    with pytest.raises(ValueError):
        measure.spacing_error_deg([90.0, 90.0, 90.0])
    with pytest.raises(ValueError):
        measure.spacing_error_deg(None)
    with pytest.raises(ValueError):
        measure.spacing_error_deg([90.0, 90.0, "x", 90.0])


def bench_waves(q_fall=270.0, missing=None):
    t, i_pair, q_pair = edges(q_fall=q_fall)
    data = {"time": t, "v(clk0_p)": 0.8 + i_pair / 2, "v(clk0_n)": 0.8 - i_pair / 2,
            "v(clk90_p)": 0.8 + q_pair / 2, "v(clk90_n)": 0.8 - q_pair / 2}
    for k in range(4):
        data[f"v(tank{k})"] = 0.6 + 0.4 * np.sin(2 * np.pi * F_VCO * t - k * np.pi / 2)
    data.pop(missing, None)
    return data


def test_the_bench_reads_its_outputs_as_differences():
    window = quadrature.window_spacings(bench_waves(q_fall=273.0), 0.0, 30 * PERIOD)
    assert window["spacings"] == pytest.approx((90.0, 90.0, 93.0, 87.0), abs=0.05)


@pytest.mark.parametrize("missing", ["v(clk0_n)", "v(clk90_p)", "v(tank3)", "time"])
def test_the_bench_fails_on_a_missing_output(missing):
    with pytest.raises(measure.MeasurementError):
        quadrature.window_spacings(bench_waves(missing=missing), 0.0, 30 * PERIOD)


# settling of a start from successive windows

def test_lag_difference_wraps():
    assert measure.lag_difference_deg(359.8, 0.1) == pytest.approx(0.3)
    assert measure.lag_difference_deg(0.1, 359.8) == pytest.approx(0.3)
    assert measure.lag_difference_deg(80.0, 100.0) == pytest.approx(20.0)


def test_settled_window_needs_every_spacing_to_agree():
    windows = [(60.0, 120.0, 60.0, 120.0), (90.0, 90.0, 91.0, 89.0), (90.1, 89.9, 90.2, 89.8), (90.0, 90.0, 90.0, 90.0)]
    assert measure.settled_window(windows, 0.5) == 3
    assert measure.settled_window(windows[:3], 0.5) is None


def test_settled_window_wraps_each_spacing():
    assert measure.settled_window([(359.9, 90.0, 90.0, 90.0), (0.2, 90.0, 90.0, 90.0)], 0.5) == 1


def test_settled_window_skips_windows_without_spacings():
    ideal = (90.0, 90.0, 90.0, 90.0)
    assert measure.settled_window([None, None, ideal, None, ideal, (90.2, 89.8, 90.0, 90.0)], 0.5) == 5


def test_settled_window_compares_windows_apart():
    # windows that end every half window overlap, so each is compared with the one two places back
    windows = [(80.0,) * 4, (88.0,) * 4, (90.2,) * 4, (89.0,) * 4, (90.0,) * 4]
    assert measure.settled_window(windows, 0.5, 2) == 4
    assert measure.settled_window(windows, 0.5, 1) is None
    assert measure.start_error_deg(windows, 0.5, 2) == pytest.approx(0.0)
    with pytest.raises(ValueError):
        measure.settled_window(windows, 0.5, 0)


def test_start_error_of_a_settled_start_reads_its_later_window():
    assert measure.start_error_deg([(120.0,) * 4, (92.0, 88.0, 90.0, 90.0), (92.3, 87.7, 90.0, 90.0)],
                                   0.5) == pytest.approx(2.3)
    assert measure.start_error_deg([(120.0,) * 4, (90.0, 90.0, 88.3, 91.7), (90.0, 90.0, 88.0, 92.0)],
                                   0.5) == pytest.approx(2.0)
    assert measure.start_error_deg([(270.0,) * 4, (270.0,) * 4], 0.5) == pytest.approx(180.0)


def test_start_error_of_a_drifting_start_is_180():
    windows = [(90.0, 90.0, 90.0 + k, 90.0 - k) for k in range(4)]
    assert measure.start_error_deg(windows, 0.5) == 180.0
    assert measure.start_error_deg([], 0.5) == 180.0


def test_worst_start_in_either_order():
    errors = [measure.start_error_deg(windows, 0.5) for windows in
              ([(91.0, 89.0, 90.0, 90.0)] * 2, [(90.0, 90.0, 92.5, 87.5)] * 2)]
    assert errors == pytest.approx([1.0, 2.5])
    assert measure.worst_magnitude(errors) == pytest.approx(2.5)
    assert measure.worst_magnitude(errors[::-1]) == pytest.approx(2.5)


def test_settled_window_rejects_garbled_windows():
    with pytest.raises(ValueError):
        measure.settled_window(None, 0.5)
    with pytest.raises(ValueError):
        measure.settled_window([(90.0, 90.0, 90.0, 90.0), (90.0, "x", 90.0, 90.0)], 0.5)
    with pytest.raises(ValueError):
        measure.settled_window([(90.0, 90.0, 90.0, 90.0), (90.0, 90.0, 90.0)], 0.5)
    with pytest.raises(ValueError):
        measure.settled_window([(90.0, 90.0, 90.0, 90.0), 90.0], 0.5)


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


# tank noise of the deck

def noise_density(step, sigma, frequency=F_VCO):
    """Density of a held random current at one frequency, for draws step apart."""
    return sigma ** 2 * step * np.sinc(frequency * step) ** 2


def test_tank_noise_keeps_the_density_of_its_10_ps_form():
    text = (ROOT / "benches" / "quadrature.cir").read_text()
    sources = re.findall(r"^inoise\d 0 (tank\d) dc 0 trrandom\(2 ([0-9.]+)p 0 ([0-9.]+)u 0\)$", text, re.M)
    assert sorted(tank for tank, _, _ in sources) == ["tank0", "tank1", "tank2", "tank3"]
    for _, step, sigma in sources:
        density = noise_density(float(step) * 1e-12, float(sigma) * 1e-6)
        assert density == pytest.approx(noise_density(10e-12, 1.6e-6), rel=0.02)


def test_noise_density_follows_the_draw_spacing_and_the_square_of_the_rms():
    assert noise_density(50e-12, 1.6e-6) == pytest.approx(3.57 * noise_density(10e-12, 1.6e-6), rel=0.01)
    assert noise_density(10e-12, 0.8e-6) == pytest.approx(noise_density(10e-12, 1.6e-6) / 4, rel=1e-9)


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

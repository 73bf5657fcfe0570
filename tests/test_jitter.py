"""Jitter and spur estimate"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "models"))
import jitter

PERIOD = 1 / 6.4e9


def tanks(t, shift=0.0, kicks=(), steps=()):
    """Four quadrature tanks whose common phase steps by the given radians at the given times."""
    phase = np.full(t.size, shift)
    for when, step in zip(kicks, steps):
        phase += np.where(t > when, step, 0.0)
    return [0.6 + 0.4 * np.sin(2 * np.pi * t / PERIOD + phase - k * np.pi / 2) for k in range(4)]


# Kick readings

def test_common_phase_reads_a_lead_as_positive():
    t = np.arange(0, 5e-9, 1e-12)
    value = jitter.common_phase(t, tanks(t), t, tanks(t, shift=0.02), 1e-9, 4e-9, PERIOD)
    assert value == pytest.approx(0.02, abs=2e-4)


def test_common_phase_ignores_relative_phase():
    t = np.arange(0, 5e-9, 1e-12)
    kicked = tanks(t)
    kicked[0] = 0.6 + 0.4 * np.sin(2 * np.pi * t / PERIOD + 0.03)
    kicked[2] = 0.6 + 0.4 * np.sin(2 * np.pi * t / PERIOD - np.pi - 0.03)
    assert jitter.common_phase(t, tanks(t), t, kicked, 1e-9, 4e-9, PERIOD) == pytest.approx(0, abs=2e-4)


def test_kick_steps_recover_each_step_with_its_sign():
    t = np.arange(0, 6e-9, 1e-12)
    kicks = np.array([1.5e-9, 2.5e-9, 3.5e-9, 4.5e-9])
    steps = np.array([0.01, -0.02, 0.005, 0.03])
    found = jitter.kick_steps(t, tanks(t), t, tanks(t, kicks=kicks, steps=steps), kicks, PERIOD, 0.2e-9)
    print("steps", found)
    assert found == pytest.approx(steps, abs=3e-4)


def test_kick_steps_refuse_kicks_closer_than_the_settling():
    t = np.arange(0, 6e-9, 1e-12)
    with pytest.raises(jitter.EstimateError):
        jitter.kick_steps(t, tanks(t), t, tanks(t), [1e-9, 1.1e-9], PERIOD, 0.2e-9)


def test_common_phase_refuses_missing_tanks():
    t = np.arange(0, 5e-9, 1e-12)
    with pytest.raises(jitter.EstimateError):
        jitter.common_phase(t, tanks(t), t, tanks(t)[:3], 1e-9, 4e-9, PERIOD)


def test_kick_phases_of_known_times():
    t = np.arange(0, 3e-9, 0.5e-12)
    tank = np.sin(2 * np.pi * t / PERIOD)
    kicks = 10 * PERIOD + np.array([0.25, 0.5, 0.75]) * PERIOD
    assert jitter.kick_phases(t, tank, kicks) == pytest.approx([np.pi / 2, np.pi, 3 * np.pi / 2], abs=1e-3)


def test_kick_phases_refuse_a_kick_outside_the_run():
    t = np.arange(0, 3e-9, 0.5e-12)
    with pytest.raises(jitter.EstimateError):
        jitter.kick_phases(t, np.sin(2 * np.pi * t / PERIOD), [5e-9])


# Sensitivity figures

def test_isf_of_a_pure_sine():
    theta = 2 * np.pi * np.arange(24) / 24
    charge, qmax = 10e-15, 200e-15
    steps = np.sin(theta) * charge / qmax
    gammas = jitter.isf_figures(theta, steps, charge, qmax)
    assert gammas["gamma_rms"] == pytest.approx(1 / np.sqrt(2), rel=1e-9)
    assert gammas["gamma_dc"] == pytest.approx(0, abs=1e-12)


def test_isf_with_an_offset_and_unordered_phases():
    theta = 2 * np.pi * np.arange(20) / 20
    order = np.random.default_rng(1).permutation(20)
    gamma = -0.3 + 0.5 * np.cos(theta)
    gammas = jitter.isf_figures(theta[order], gamma[order] * 2e-15 / 100e-15, 2e-15, 100e-15)
    assert gammas["gamma_dc"] == pytest.approx(-0.3, rel=1e-9)
    assert gammas["gamma_rms"] == pytest.approx(np.sqrt(0.09 + 0.125), rel=1e-9)


def test_isf_refuses_a_garbled_step():
    theta = 2 * np.pi * np.arange(20) / 20
    steps = np.sin(theta)
    steps[3] = np.nan
    with pytest.raises(jitter.EstimateError):
        jitter.isf_figures(theta, steps, 1e-15, 1e-13)
    with pytest.raises(jitter.EstimateError):
        jitter.isf_figures(theta[:19], np.sin(theta), 1e-15, 1e-13)


# Oscillator phase noise

def test_white_source_follows_hajimiri_and_lee():
    grid = 2 * np.pi * np.arange(32) / 32
    qmax, density = 200e-15, 1e-22
    freq = np.array([1e5, 1e6, 1e7])
    h = np.sin(grid) / qmax
    total, parts = jitter.oscillator_phase_noise(freq, {"core": dict(h=h, white=np.full(32, density))})
    # L = Gamma_rms^2 / q_max^2 * S_i / (2 (2 pi f)^2)
    expected = 0.5 / qmax ** 2 * density / (2 * (2 * np.pi * freq) ** 2)
    assert jitter.dbc(total) == pytest.approx(10 * np.log10(expected), abs=1e-6)
    assert parts["core"] == pytest.approx(total)


def test_flicker_enters_through_the_mean_sensitivity_only():
    grid = 2 * np.pi * np.arange(32) / 32
    freq = np.array([1e4, 1e5])
    flicker = np.tile(1e-20 * 1e4 / freq, (32, 1))
    odd = dict(h=np.sin(grid), white=np.zeros(32), flicker=flicker)
    total, _ = jitter.oscillator_phase_noise(freq, {"odd": odd})
    assert np.all(total < 1e-40)
    offset = dict(h=0.2 + np.sin(grid), white=np.zeros(32), flicker=flicker, count=4)
    total, _ = jitter.oscillator_phase_noise(freq, {"offset": offset})
    assert total == pytest.approx(4 * 0.04 * flicker[0] / (2 * np.pi * freq) ** 2, rel=1e-9)


def test_oscillator_noise_refuses_mismatched_grids():
    with pytest.raises(jitter.EstimateError):
        jitter.oscillator_phase_noise([1e6], {"core": dict(h=np.ones(8), white=np.ones(7))})
    with pytest.raises(jitter.EstimateError):
        jitter.oscillator_phase_noise([1e6], {"core": dict(h=np.ones(8), white=-np.ones(8))})
    with pytest.raises(jitter.EstimateError):
        jitter.oscillator_phase_noise([1e6], {})


# Integration

def test_white_floor_integrates_to_its_known_jitter():
    freq = np.logspace(4, 8, 21)
    level = -120.0
    s_phi = np.full(freq.size, 2 * 10 ** (level / 10))
    expected = np.sqrt(2 * 10 ** (level / 10) * (1e8 - 1e4)) / (2 * np.pi * 6.4e9)
    assert jitter.integrated_jitter(freq, s_phi, 6.4e9) == pytest.approx(expected, rel=1e-3)


def test_slope_of_minus_twenty_integrates_exactly():
    freq = np.logspace(4, 8, 9)
    s_phi = 1e-2 / freq ** 2
    expected = np.sqrt(1e-2 * (1 / 1e4 - 1 / 1e8)) / (2 * np.pi * 6.4e9)
    assert jitter.integrated_jitter(freq, s_phi, 6.4e9) == pytest.approx(expected, rel=1e-4)


def test_integration_refuses_a_short_sweep_and_garbled_values():
    with pytest.raises(jitter.EstimateError):
        jitter.integrated_jitter(np.logspace(5, 8, 5), np.ones(5), 6.4e9)
    with pytest.raises(jitter.EstimateError):
        jitter.integrated_jitter(np.logspace(4, 8, 5), [1, 1, np.inf, 1, 1], 6.4e9)


# Loop

def test_filter_transimpedance_at_its_limits():
    loop = dict(r1=4.6e3, c1=56e-12, c2=2.8e-12, r3=2e3, c3=1e-12)
    network = jitter.filter_network([1.0, 1e12], **loop)
    # at low frequency every capacitor charges in parallel, so R1's noise divides across C1 and the rest
    assert abs(network["pump"][0]) == pytest.approx(1 / (2 * np.pi * (56e-12 + 2.8e-12 + 1e-12)), rel=1e-4)
    assert np.angle(network["pump"][0]) == pytest.approx(-np.pi / 2, abs=1e-3)
    assert abs(network["r1"][0]) == pytest.approx(56 / (56 + 2.8 + 1), rel=1e-4)
    assert abs(network["r3"][0]) == pytest.approx((56 + 2.8) / (56 + 2.8 + 1), rel=1e-4)
    assert abs(network["pump"][-1]) == pytest.approx(
        1 / (2 * np.pi * 1e12 * 2.8e-12) / (2 * np.pi * 1e12 * 1e-12 * 2e3), rel=1e-2)


def test_loop_shaping_of_reference_and_oscillator():
    loop = dict(r1=4.6e3, c1=56e-12, c2=2.8e-12, r3=2e3, c3=1e-12)
    freq = np.array([1e4, 1e9])
    free = np.array([1e-6, 1e-12])
    parts = jitter.loop_contributions(freq, loop, free, 277e6, 25, np.zeros(2), 600e-6)
    floor = 2 * 10 ** (jitter.REFERENCE_FLOOR_DBC / 10)
    assert parts["reference"][0] == pytest.approx(floor * 32 ** 2, rel=1e-3)
    assert parts["reference"][1] < floor
    assert parts["oscillator"][1] == pytest.approx(free[1], rel=1e-3)
    assert parts["oscillator"][0] < 1e-3 * free[0]


def test_loop_refuses_a_missing_filter_value():
    with pytest.raises(KeyError):
        jitter.loop_contributions([1e6], dict(r1=1e3, c1=1e-11, c2=1e-12, r3=1e3), [1e-10], 2e8, 25, [0.0], 6e-4)
    with pytest.raises(jitter.EstimateError):
        jitter.filter_network([1e6], 1e3, 1e-11, -1e-12, 1e3, 1e-12)


def test_gated_pump_noise_keeps_duty_of_white_and_duty_squared_of_flicker():
    gated = jitter.gated_noise(1e-24, np.array([11e-24, 1e-24]), 0.1)
    assert gated == pytest.approx([0.1e-24 + 0.01 * 10e-24, 0.1e-24])
    with pytest.raises(jitter.EstimateError):
        jitter.gated_noise(1e-24, [1e-24], 1.5)


# Spur

def test_sinusoidal_ripple_gives_its_known_spur():
    t = np.arange(0, 10e-9, 1e-12)
    ripple = 0.575 + 2e-3 * np.cos(2 * np.pi * 200e6 * t + 0.4)
    component = jitter.fundamental(t, ripple, 2.5e-9, 5e-9)
    assert abs(component) == pytest.approx(2e-3, rel=1e-4)
    # beta = 277 MHz/V * 2 mV / 200 MHz, each sideband beta / 2
    assert jitter.fm_spur_dbc(abs(component), 277e6) == pytest.approx(20 * np.log10(277e6 * 2e-3 / 200e6 / 2),
                                                                      abs=1e-6)
    assert jitter.fm_spur_dbc(2e-3, 277e6) == pytest.approx(-57.17, abs=0.01)


def test_spur_refuses_no_ripple_and_a_wide_index():
    with pytest.raises(jitter.EstimateError):
        jitter.fm_spur_dbc(float("nan"), 277e6)
    with pytest.raises(jitter.EstimateError):
        jitter.fm_spur_dbc(0.5, 277e6)


def test_lock_current_cancels_the_net_charge():
    period = 5e-9
    omega = 2 * np.pi / period
    t = np.arange(0, 10.5e-9, 0.1e-12)
    pulse = lambda start, width: np.where((t >= start) & (t < start + width), 1.0, 0.0)
    # early cycle: 100 ps of net DN, late cycle: 300 ps of net UP, so lock lies at a weight of 3/4
    current = -600e-6 * pulse(1e-9, 100e-12) + 600e-6 * pulse(6e-9, 300e-12)
    component = lambda amps, start, width: 2 / period * amps * (
        np.exp(-1j * omega * start) - np.exp(-1j * omega * (start + width))) / (1j * omega)
    expected = 0.75 * component(-600e-6, 1e-9, 100e-12) + 0.25 * component(600e-6, 1e-9, 300e-12)
    found = jitter.lock_current(t, current, 0.0, period, period)
    assert found.real == pytest.approx(expected.real, rel=2e-3)
    assert found.imag == pytest.approx(expected.imag, rel=2e-3)


def test_lock_current_extrapolates_a_little_beyond_the_late_cycle():
    period = 5e-9
    omega = 2 * np.pi / period
    t = np.arange(0, 10.5e-9, 0.1e-12)
    pulse = lambda start, width: np.where((t >= start) & (t < start + width), 1.0, 0.0)
    # both cycles pull down, 300 ps and 100 ps, so lock lies half a step past the late cycle
    current = -600e-6 * pulse(1e-9, 300e-12) - 600e-6 * pulse(6e-9, 100e-12)
    component = lambda start, width: 2 / period * -600e-6 * (
        np.exp(-1j * omega * start) - np.exp(-1j * omega * (start + width))) / (1j * omega)
    expected = -0.5 * component(1e-9, 300e-12) + 1.5 * component(1e-9, 100e-12)
    found = jitter.lock_current(t, current, 0.0, period, period)
    assert found.real == pytest.approx(expected.real, rel=2e-3)
    assert found.imag == pytest.approx(expected.imag, rel=2e-3)


def test_lock_current_refuses_a_charge_that_falls_or_a_far_lock_point():
    t = np.arange(0, 10.5e-9, 1e-12)
    falling = np.where(t < 2e-9, 1e-4, 0.0) + np.where((t > 5e-9) & (t < 6e-9), 1e-4, 0.0)
    with pytest.raises(jitter.EstimateError):
        jitter.lock_current(t, falling, 0.0, 5e-9, 5e-9)
    far = -np.where(t < 2e-9, 1e-4, 0.0) - np.where((t > 5e-9) & (t < 6.8e-9), 1e-4, 0.0)
    with pytest.raises(jitter.EstimateError):
        jitter.lock_current(t, far, 0.0, 5e-9, 5e-9)


def test_worst_spur_in_both_orders():
    assert jitter.worst_spur({0.3: -52.0, 0.85: -47.5}) == (0.85, -47.5)
    assert jitter.worst_spur({0.85: -52.0, 0.3: -47.5}) == (0.3, -47.5)
    with pytest.raises(jitter.EstimateError):
        jitter.worst_spur({})


# Kick placement and the cell's noisy devices

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure
import noise


def test_kicks_cover_one_period_in_twentieths():
    t = np.arange(0, 14e-9, 0.5e-12)
    kicks, period = noise.kick_times({"time": t, "v(tank0)": 0.6 + 0.4 * np.sin(2 * np.pi * t / PERIOD)})
    assert period == pytest.approx(PERIOD, rel=1e-4)
    assert kicks.size == noise.PHASES
    phases = jitter.kick_phases(t, np.sin(2 * np.pi * t / PERIOD), kicks + noise.KICK_WIDTH / 2)
    wrapped = np.angle(np.exp(1j * (phases - 2 * np.pi * np.arange(noise.PHASES) / noise.PHASES)))
    assert wrapped == pytest.approx(np.zeros(noise.PHASES), abs=2e-3)
    assert np.diff(kicks) == pytest.approx((noise.SPACING_PERIODS + 1 / noise.PHASES) * PERIOD, rel=1e-3)


def test_kicks_refuse_a_short_reference_run():
    t = np.arange(0, 5e-9, 0.5e-12)
    with pytest.raises(measure.MeasurementError):
        noise.kick_times({"time": t, "v(tank0)": np.sin(2 * np.pi * t / PERIOD)})


def test_noisy_devices_are_those_on_the_tank_coil_and_tail_nodes():
    lines = ["XMP a b vdd vdd sg13_lv_pmos w=80u l=0.13u ng=40 m=1",
             "XMN b net4 tail vss sg13_lv_nmos w=60u l=0.13u ng=30 m=1",
             "XMT tail vtail vss vss sg13_lv_nmos w=240u l=0.3u ng=48 m=1",
             "XMVA vtune net6 vtune vss sg13_lv_nmos w=84u l=0.13u ng=28 m=1",
             "XRB net4 vbn vss rppd w=0.5e-6 l=19e-6 m=1 b=0"]
    devices = noise.noisy_devices(lines)
    assert [device["name"] for device in devices] == ["XMP", "XMN", "XMT"]
    assert devices[1]["nets"] == dict(d="b", g="net4", s="tail", b="vss")
    with pytest.raises(measure.MeasurementError):
        noise.noisy_devices(lines[3:])

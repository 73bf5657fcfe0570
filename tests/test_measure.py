"""Tests of the waveform measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import spice  # noqa: E402

F_VCO = 6.4e9
F_REF = 200e6


def sine(f, cycles, steps=50, delay=0.0, offset=0.6, swing=0.4):
    t = np.arange(int(cycles * steps) + 1) / (f * steps)
    return t, offset + swing * np.sin(2 * np.pi * f * (t - delay))


def square(period, cycles, rise=50e-12, steps=200, high=1.2):
    """Trapezoid clock that starts low and rises at period / 4."""
    t = np.arange(int(cycles * steps) + 1) * (period / steps)
    phase = t % period
    v = np.interp(phase, [0, period / 4, period / 4 + rise, 3 * period / 4, 3 * period / 4 + rise, period],
                  [0, 0, high, high, 0, 0])
    return t, v


GARBLED = [
    pytest.param(([], []), id="empty"),
    pytest.param(([0.0, 1.0, 2.0], [0.0, np.nan, 1.0]), id="nan"),
    pytest.param(([0.0, 1.0, 2.0], [0.0, 1.0]), id="length"),
    pytest.param((None, [0.0, 1.0]), id="missing"),
    pytest.param(([0.0, 1.0, 2.0], ["a", "b", "c"]), id="text"),
    pytest.param(([0.0, 2.0, 1.0], [0.0, 1.0, 0.0]), id="time backwards"),
]


# crossings

def test_crossings_rise_and_fall_of_a_square_wave():
    period = 1e-9
    t, v = square(period, 5)
    rises = measure.crossings(t, v, 0.6, "rise")
    falls = measure.crossings(t, v, 0.6, "fall")
    assert rises.size == 5 and falls.size == 5
    np.testing.assert_allclose(rises, period / 4 + 25e-12 + period * np.arange(5), rtol=0, atol=1e-15)
    np.testing.assert_allclose(falls - rises, period / 2, rtol=0, atol=1e-15)


def test_crossings_of_a_sine_are_interpolated():
    t, v = sine(F_VCO, 10, steps=50, delay=0.013e-9)
    rises = measure.crossings(t, v, 0.6, "rise")
    default = measure.crossings(t, v, 0.6)
    expected = 0.013e-9 + np.arange(rises.size) / F_VCO
    np.testing.assert_allclose(rises, expected, rtol=0, atol=0.05e-12)
    assert np.array_equal(default, rises)


def test_a_sample_on_the_level_counts_once_each_way():
    t = np.arange(5.0)
    v = np.array([0.0, 0.5, 0.0, 0.5, 1.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "rise"), [1.0, 3.0])
    np.testing.assert_allclose(measure.crossings(t, v, 0.5, "fall"), [1.0])


def test_crossings_of_a_flat_signal_are_none():
    assert measure.crossings([0.0, 1.0, 2.0], [0.1, 0.1, 0.1], 0.6).size == 0


@pytest.mark.parametrize("edge", ["both", "Rise", None, 1])
def test_crossings_reject_an_unknown_edge(edge):
    t, v = square(1e-9, 2)
    with pytest.raises(ValueError):
        measure.crossings(t, v, 0.6, edge)


@pytest.mark.parametrize("waveform", GARBLED)
def test_crossings_reject_garbled_input(waveform):
    with pytest.raises(ValueError):
        measure.crossings(*waveform, 0.5)


def test_crossings_reject_a_nan_level():
    with pytest.raises(ValueError):
        measure.crossings([0.0, 1.0], [0.0, 1.0], float("nan"))


# frequency

@pytest.mark.parametrize("f", [F_VCO, F_VCO / 2, 6.24e9, 6.56e9])
def test_frequency_of_a_sine(f):
    t, v = sine(f, 40, steps=50, delay=0.3 / f)
    assert measure.frequency(t, v, 0.6) == pytest.approx(f, rel=1e-3)


def test_frequency_window_picks_its_own_segment():
    t_low, v_low = sine(3.2e9, 20)
    t_high, v_high = sine(F_VCO, 40)
    t = np.concatenate((t_low, t_low[-1] + t_high[1:]))
    v = np.concatenate((v_low, v_high[1:]))
    joint = t_low[-1]
    assert measure.frequency(t, v, 0.6, stop=joint) == pytest.approx(3.2e9, rel=1e-3)
    assert measure.frequency(t, v, 0.6, start=joint) == pytest.approx(F_VCO, rel=1e-3)


def test_frequency_needs_three_crossings():
    t, v = sine(F_VCO, 10)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, start=0.0, stop=1.5 / F_VCO)
    with pytest.raises(ValueError):
        measure.frequency(t, np.full(t.size, 0.6 - 0.3), 0.6)


def test_frequency_rejects_an_inverted_window():
    t, v = sine(F_VCO, 10)
    with pytest.raises(ValueError):
        measure.frequency(t, v, 0.6, start=1e-9, stop=0.5e-9)


@pytest.mark.parametrize("waveform", GARBLED)
def test_frequency_rejects_garbled_input(waveform):
    with pytest.raises(ValueError):
        measure.frequency(*waveform, 0.5)


# period counts

def test_period_counts_of_a_locked_oscillator():
    reference = np.arange(6) / F_REF + 1e-9
    oscillator = np.arange(200) / F_VCO + 3e-12
    counts = measure.period_counts(reference, oscillator)
    assert counts.dtype.kind == "i"
    assert counts.tolist() == [32] * 5


def test_period_counts_see_a_lost_and_a_gained_edge():
    reference = np.arange(4) / F_REF
    oscillator = np.arange(100) / F_VCO + 3e-12
    slow = np.delete(oscillator, 40)
    fast = np.sort(np.append(oscillator, 1.5 / F_REF + 70e-12))
    assert measure.period_counts(reference, slow).tolist() == [32, 31, 32]
    assert measure.period_counts(reference, fast).tolist() == [32, 33, 32]


def test_period_counts_put_an_edge_on_a_reference_edge_in_the_later_period():
    assert measure.period_counts([0.0, 1.0, 2.0], [0.5, 1.0, 1.5]).tolist() == [1, 2]


@pytest.mark.parametrize("reference, oscillator", [
    ([1e-9], [0.5e-9, 1.5e-9]),
    ([], [0.5e-9]),
    ([0.0, 5e-9], []),
    ([0.0, 5e-9, 4e-9], [1e-9]),
    ([0.0, np.nan], [1e-9]),
    ([0.0, 5e-9], [2e-9, 1e-9]),
])
def test_period_counts_reject_garbled_edges(reference, oscillator):
    with pytest.raises(ValueError):
        measure.period_counts(reference, oscillator)


# phase lag and quadrature error

def test_phase_lag_of_quadrature_sines():
    period = 1 / F_VCO
    t, a = sine(F_VCO, 30, steps=200)
    _, late = sine(F_VCO, 30, steps=200, delay=period / 4)
    _, early = sine(F_VCO, 30, steps=200, delay=-period / 4)
    assert measure.phase_lag_deg(t, a, late, 0.6, 0.6) == pytest.approx(90.0, abs=0.1)
    assert measure.phase_lag_deg(t, a, early, 0.6, 0.6) == pytest.approx(270.0, abs=0.1)
    assert measure.phase_lag_deg(t, late, a, 0.6, 0.6) == pytest.approx(270.0, abs=0.1)


def test_phase_lag_uses_each_signal_level():
    period = 1 / F_VCO
    t, a = sine(F_VCO, 30, steps=200, offset=0.5)
    _, b = sine(F_VCO, 30, steps=200, delay=period / 8, offset=0.8)
    assert measure.phase_lag_deg(t, a, b, 0.5, 0.8) == pytest.approx(45.0, abs=0.1)


def test_phase_lag_near_zero_wraps_on_the_circle():
    period = 1 / F_VCO
    t, a = sine(F_VCO, 30, steps=200)
    _, b = sine(F_VCO, 30, steps=200, delay=-period / 360)
    lag = measure.phase_lag_deg(t, a, b, 0.6, 0.6)
    assert 0.0 <= lag < 360.0
    assert lag == pytest.approx(359.0, abs=0.1)


def test_phase_lag_straddling_zero_averages_to_zero():
    period = 1 / F_VCO
    t, a = sine(F_VCO, 30, steps=200)

    # step the phase of b by 4 degrees at each trough, where it adds no crossing
    cycle = np.floor(t / period + 0.25).astype(int)
    shift = np.where(cycle % 2 == 0, 2.0, -2.0)
    b = 0.6 + 0.4 * np.sin(2 * np.pi * F_VCO * t + np.radians(shift))
    lag = measure.phase_lag_deg(t, a, b, 0.6, 0.6)
    assert min(lag, 360.0 - lag) < 0.1
    assert measure.quadrature_error_deg(lag) == pytest.approx(90.0, abs=0.1)


def test_phase_lag_start_skips_the_settling():
    period = 1 / F_VCO
    t, a = sine(F_VCO, 40, steps=200)
    b = 0.6 + 0.4 * np.sin(2 * np.pi * F_VCO * t - np.where(t < 20 * period, 0.0, np.pi / 2))
    assert measure.phase_lag_deg(t, a, b, 0.6, 0.6, start=21 * period) == pytest.approx(90.0, abs=0.1)


def test_phase_lag_refuses_an_unlocked_pair():
    t, a = sine(F_VCO, 60, steps=100)
    b = 0.6 + 0.4 * np.sin(2 * np.pi * 1.37 * F_VCO * t)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, a, b, 0.6, 0.6)


def test_phase_lag_needs_edges_of_both():
    t, a = sine(F_VCO, 10)
    flat = np.full(t.size, 0.2)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, a, flat, 0.6, 0.6)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, flat, a, 0.6, 0.6)


@pytest.mark.parametrize("waveform", GARBLED)
def test_phase_lag_rejects_garbled_input(waveform):
    t, v = waveform
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, v, v, 0.5, 0.5)


def test_phase_lag_rejects_mismatched_signals():
    t, a = sine(F_VCO, 10)
    with pytest.raises(ValueError):
        measure.phase_lag_deg(t, a, a[:-1], 0.6, 0.6)


@pytest.mark.parametrize("lag, error", [
    (90.0, 0.0), (270.0, 180.0), (-90.0, 180.0), (0.0, 90.0), (180.0, 90.0),
    (93.0, 3.0), (87.0, 3.0), (450.0, 0.0), (359.0, 91.0),
])
def test_quadrature_error(lag, error):
    assert measure.quadrature_error_deg(lag) == pytest.approx(error, abs=1e-9)


def test_quadrature_error_of_measured_lags():
    period = 1 / F_VCO
    t, a = sine(F_VCO, 30, steps=200)
    _, late = sine(F_VCO, 30, steps=200, delay=period / 4)
    _, early = sine(F_VCO, 30, steps=200, delay=-period / 4)
    assert measure.quadrature_error_deg(measure.phase_lag_deg(t, a, late, 0.6, 0.6)) < 0.1
    assert measure.quadrature_error_deg(measure.phase_lag_deg(t, a, early, 0.6, 0.6)) > 179.9


@pytest.mark.parametrize("lag", [float("nan"), None, "ninety", [90.0, 91.0]])
def test_quadrature_error_rejects_garbled_lag(lag):
    with pytest.raises(ValueError):
        measure.quadrature_error_deg(lag)


# edge offsets

def test_edge_offsets_sign():
    reference = np.arange(8) / F_REF + 2e-9
    late = measure.edge_offsets_ps(reference, reference + 20e-12)
    early = measure.edge_offsets_ps(reference, reference - 30e-12)
    np.testing.assert_allclose(late, 20.0, atol=1e-6)
    np.testing.assert_allclose(early, -30.0, atol=1e-6)


def test_edge_offsets_take_the_nearest_feedback_edge():
    reference = np.arange(4) / F_REF
    feedback = np.sort(np.concatenate((reference + 12e-12, reference[1:] - 1.2e-9)))
    np.testing.assert_allclose(measure.edge_offsets_ps(reference, feedback), 12.0, atol=1e-6)
    offsets = np.array([15e-12, -40e-12, 0.0, -5e-12])
    np.testing.assert_allclose(measure.edge_offsets_ps(reference, reference + offsets),
                               [15.0, -40.0, 0.0, -5.0], atol=1e-6)


@pytest.mark.parametrize("reference, feedback", [
    (np.arange(4) / F_REF, np.arange(4) / F_REF + 2.6e-9),
    (np.arange(4) / F_REF, np.arange(4) / F_REF - 2.5e-9),
    (np.arange(4) / F_REF, []),
    ([], [1e-9]),
    ([1e-9], [1e-9]),
    (np.arange(4) / F_REF, [1e-9, np.nan]),
    (np.arange(4)[::-1] / F_REF, np.arange(4) / F_REF),
])
def test_edge_offsets_reject_garbled_or_distant_edges(reference, feedback):
    with pytest.raises(ValueError):
        measure.edge_offsets_ps(reference, feedback)


# worst values

@pytest.mark.parametrize("values", [[3.0, -1.0], [-1.0, 3.0], [-5.0, 4.0], [4.0, -5.0], [2.0, -0.5, 1.5]])
def test_worst_magnitude_in_either_order(values):
    assert measure.worst_magnitude(values) == max(abs(value) for value in values)


def test_worst_magnitude_of_a_negative_value():
    assert measure.worst_magnitude([0.1, -2.5, 2.0]) == 2.5
    assert measure.worst_magnitude([2.0, -2.5, 0.1]) == 2.5


@pytest.mark.parametrize("values", [[], [1.0, np.nan], None, 3.0, [[1.0, 2.0]]])
def test_worst_magnitude_rejects_garbled_values(values):
    with pytest.raises(ValueError):
        measure.worst_magnitude(values)


def test_worst_by_in_either_order():
    rows = [("typ", 1.5), ("slow", -2.8), ("fast", 2.1)]
    key = lambda row: abs(row[1])  # noqa: E731
    assert measure.worst_by(rows, key) == ("slow", -2.8)
    assert measure.worst_by(rows[::-1], key) == ("slow", -2.8)


@pytest.mark.parametrize("values", [[], None])
def test_worst_by_rejects_no_values(values):
    with pytest.raises(ValueError):
        measure.worst_by(values, abs)


def test_worst_by_rejects_a_nan_key():
    with pytest.raises(ValueError):
        measure.worst_by([1.0, 2.0], lambda value: np.nan if value > 1 else value)


# amplitude

def test_amplitude_of_a_sine():
    t, v = sine(F_VCO, 20, steps=200, offset=0.6, swing=0.35)
    assert measure.amplitude(t, v) == pytest.approx(0.35, rel=1e-3)


def test_amplitude_window():
    t, v = sine(F_VCO, 20, steps=200, offset=0.6, swing=0.35)
    v = np.where(t < 10 / F_VCO, 0.6 + (v - 0.6) / 2, v)
    assert measure.amplitude(t, v, stop=9 / F_VCO) == pytest.approx(0.175, rel=1e-3)
    assert measure.amplitude(t, v, start=11 / F_VCO) == pytest.approx(0.35, rel=1e-3)


@pytest.mark.parametrize("waveform", GARBLED)
def test_amplitude_rejects_garbled_input(waveform):
    with pytest.raises(ValueError):
        measure.amplitude(*waveform)


def test_amplitude_rejects_an_empty_window():
    t, v = sine(F_VCO, 5)
    with pytest.raises(ValueError):
        measure.amplitude(t, v, start=1.0, stop=2.0)
    with pytest.raises(ValueError):
        measure.amplitude(t, v, start=t[3] + 1e-15, stop=t[4] - 1e-15)


# power and charge

def test_power_of_a_consuming_circuit_is_positive():
    t = np.linspace(0, 10e-9, 101)
    drawn = np.full(t.size, -2e-3)
    assert measure.mean_power_w(t, drawn, 1.2, 1e-9, 9e-9) == pytest.approx(2.4e-3, rel=1e-9)
    assert measure.mean_power_w(t, -drawn, 1.2, 1e-9, 9e-9) == pytest.approx(-2.4e-3, rel=1e-9)


def test_power_is_a_time_average():
    t = np.concatenate((np.linspace(0, 1e-9, 101), np.linspace(1.1e-9, 4e-9, 30)))
    current = np.where(t <= 1e-9, -4e-3, -1e-3)
    expected = 1.2 * (4e-3 * 1e-9 + 2.5e-3 * 0.1e-9 + 1e-3 * 2.9e-9) / 4e-9
    power = measure.mean_power_w(t, current, 1.2, 0.0, 4e-9)
    assert power == pytest.approx(expected, rel=1e-9)
    assert power < 1.2 * np.mean(-current)


def test_power_with_a_supply_waveform():
    t = np.linspace(0, 2e-9, 201)
    volts = np.where(t < 1e-9, 1.2, 1.14)
    power = measure.mean_power_w(t, np.full(t.size, -1e-3), volts, 0.0, 2e-9)
    assert power == pytest.approx(1e-3 * (1.2 + 1.14) / 2, rel=1e-3)


@pytest.mark.parametrize("start, stop", [(-1e-9, 5e-9), (5e-9, 11e-9), (6e-9, 4e-9), (5.01e-9, 5.09e-9),
                                         (None, 5e-9), (1e-9, float("nan"))])
def test_power_rejects_a_bad_window(start, stop):
    t = np.linspace(0, 10e-9, 101)
    with pytest.raises(ValueError):
        measure.mean_power_w(t, np.full(t.size, -1e-3), 1.2, start, stop)


@pytest.mark.parametrize("waveform", GARBLED)
def test_power_rejects_garbled_input(waveform):
    with pytest.raises(ValueError):
        measure.mean_power_w(*waveform, 1.2, 0.0, 1.0)


def test_power_rejects_a_garbled_supply():
    t = np.linspace(0, 1e-9, 11)
    for volts in (float("nan"), None, np.full(10, 1.2)):
        with pytest.raises(ValueError):
            measure.mean_power_w(t, np.full(t.size, -1e-3), volts, 0.0, 1e-9)


def test_net_charge_of_a_pump_pulse():
    t = np.linspace(0, 5e-9, 501)
    current = np.where((t >= 1e-9) & (t <= 1.5e-9), 100e-6, 0.0)
    assert measure.net_charge(t, current, 0.0, 5e-9) == pytest.approx(50e-15, rel=0.02)
    assert measure.net_charge(t, -current, 0.0, 5e-9) == pytest.approx(-50e-15, rel=0.02)
    assert measure.net_charge(t, current, 2e-9, 5e-9) == 0.0


def test_net_charge_interpolates_the_window_ends():
    t = np.linspace(0, 1.0, 11)
    assert measure.net_charge(t, t, 0.25, 0.75) == pytest.approx((0.75 ** 2 - 0.25 ** 2) / 2, rel=1e-12)


@pytest.mark.parametrize("waveform", GARBLED)
def test_net_charge_rejects_garbled_input(waveform):
    with pytest.raises(ValueError):
        measure.net_charge(*waveform, 0.0, 1.0)


def test_net_charge_rejects_an_empty_window():
    t = np.linspace(0, 1.0, 11)
    with pytest.raises(ValueError):
        measure.net_charge(t, t, 0.51, 0.59)
    with pytest.raises(ValueError):
        measure.net_charge(t, t, 0.5, 1.5)


# band overlap

def test_band_overlap_of_a_third():
    centre = 6.2e9 + 0.1e9 * np.arange(4)
    half_width = 0.1e9 * (1 + 1 / 3) / 2
    assert measure.band_overlap(centre - half_width, centre + half_width) == pytest.approx(1 / 3, rel=1e-9)


def test_band_overlap_falling_with_code():
    centre = 6.5e9 - 0.1e9 * np.arange(4)
    half_width = 0.1e9 * (1 + 1 / 3) / 2
    assert measure.band_overlap(centre - half_width, centre + half_width) == pytest.approx(1 / 3, rel=1e-9)


def test_band_overlap_takes_the_least_pair_in_either_order():
    low = np.array([6.00, 6.08, 6.20]) * 1e9
    high = np.array([6.12, 6.26, 6.32]) * 1e9
    first = (6.12 - 6.08) / ((6.08 + 6.26) / 2 - (6.00 + 6.12) / 2)
    second = (6.26 - 6.20) / ((6.20 + 6.32) / 2 - (6.08 + 6.26) / 2)
    assert first < second
    assert measure.band_overlap(low, high) == pytest.approx(first, rel=1e-9)
    assert measure.band_overlap(low[::-1], high[::-1]) == pytest.approx(first, rel=1e-9)
    assert measure.band_overlap(low[1:], high[1:]) == pytest.approx(second, rel=1e-9)


def test_band_overlap_of_a_gap_is_negative():
    assert measure.band_overlap([6.0e9, 6.3e9], [6.2e9, 6.5e9]) == pytest.approx(-0.1 / 0.3, rel=1e-9)


@pytest.mark.parametrize("low, high", [
    ([6.0e9], [6.2e9]),
    ([], []),
    ([6.0e9, 6.1e9], [6.2e9]),
    ([6.0e9, 6.3e9], [6.2e9, 6.3e9]),
    ([6.0e9, 6.2e9, 6.1e9], [6.3e9, 6.5e9, 6.4e9]),
    ([6.0e9, 6.0e9], [6.2e9, 6.2e9]),
    ([6.0e9, np.nan], [6.2e9, 6.4e9]),
])
def test_band_overlap_rejects_garbled_bands(low, high):
    with pytest.raises(ValueError):
        measure.band_overlap(low, high)


# waveform files

def test_wrdata_file_gives_frequency_and_quadrature():
    columns = spice.read_wrdata(CASES / "wrdata_quadrature.txt", ["v(a)", "v(b)"])
    t, a, b = columns["time"], columns["v(a)"], columns["v(b)"]
    assert measure.frequency(t, a, 0.6) == pytest.approx(1e9, rel=1e-9)
    assert measure.phase_lag_deg(t, a, b, 0.6, 0.6) == pytest.approx(90.0, abs=1e-6)
    assert measure.amplitude(t, a) == pytest.approx(0.6, rel=1e-9)


def test_wrdata_nan_reaches_the_measurement_and_fails():
    columns = spice.read_wrdata(CASES / "wrdata_nan.txt", ["v(a)", "v(b)"])
    with pytest.raises(ValueError):
        measure.frequency(columns["time"], columns["v(a)"], 0.6)


def test_wrdata_truncated_file_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "wrdata_truncated.txt", ["v(a)", "v(b)"])


def test_wrdata_wrong_column_count_fails():
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(CASES / "wrdata_quadrature.txt", ["v(a)"])


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "out.txt", ["v(a)"])


@pytest.mark.filterwarnings("ignore::UserWarning")
def test_wrdata_empty_file_fails(tmp_path):
    (tmp_path / "out.txt").write_text("")
    with pytest.raises(spice.SimulationError):
        spice.read_wrdata(tmp_path / "out.txt", ["v(a)"])


def test_zero_charge_offset_of_a_balanced_pump():
    gain = 600e-6
    for true in (-7e-12, 12e-12):
        early = gain * (-20e-12 - true)
        late = gain * (20e-12 - true)
        offset = measure.zero_charge_offset(early, early, late, -20e-12, 20e-12, 0.1)
        assert offset == pytest.approx(true, abs=1e-15)


def test_zero_charge_offset_refuses_a_drifting_start():
    gain = 600e-6
    early, late = gain * -24e-12, gain * 16e-12
    first = early - 0.15 * (late - early)
    with pytest.raises(ValueError, match="not settled"):
        measure.zero_charge_offset(first, early, late, -20e-12, 20e-12, 0.1)
    assert measure.zero_charge_offset(early - 0.05 * (late - early), early, late, -20e-12, 20e-12, 0.1) \
        == pytest.approx(4e-12, abs=1e-15)


def test_zero_charge_offset_reads_a_pump_far_off_balance():
    # a drift of 17 ps against an offset of 1.8 ns is read, not refused
    early, late = 1.07e-12, 1.094e-12
    offset = measure.zero_charge_offset(1.08e-12, early, late, -20e-12, 20e-12, 0.1)
    assert offset == pytest.approx(-20e-12 - 1.07e-12 / 24e-15 * 40e-12, rel=1e-9)
    assert offset < -1.7e-9


def test_zero_charge_offset_rejects_bad_input():
    for first, early, late in ((0.0, 1e-15, 1e-15), (0.0, 2e-15, 1e-15), (float("nan"), 0.0, 1e-15),
                               (0.0, None, 1e-15), (0.0, 0.0, "x")):
        with pytest.raises(ValueError):
            measure.zero_charge_offset(first, early, late, -20e-12, 20e-12, 0.1)
    with pytest.raises(ValueError):
        measure.zero_charge_offset(0.0, -1e-15, 1e-15, 20e-12, -20e-12, 0.1)

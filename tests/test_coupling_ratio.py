"""Tests of the coupling ratio"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import measure
import vco

FREQ = 6.2e9


def record(cycles=12.3, step=3.125e-12):
    t = np.arange(0, cycles / FREQ, step)
    phase = 2 * np.pi * FREQ * t
    return t, phase


def test_coil_loss_at_its_own_frequency():
    # (1 + Q^2) / Q times 80.42 ohm at 6.4 GHz
    assert vco.coil_loss_ohm(6.4e9, 11) == pytest.approx(891.99, rel=1e-4)
    assert vco.coil_loss_ohm(6.4e9, 10) == pytest.approx(812.3, rel=1e-3)


def test_fundamental_ignores_the_mean_and_the_harmonic():
    t, phase = record()
    wave = 0.6 + 0.25 * np.cos(phase + 1.0) + 0.1 * np.cos(2 * phase)
    assert vco.fundamental(t, wave, FREQ) == pytest.approx(0.25, rel=2e-3)


def test_known_ratio():
    t, phase = record()
    current_p = 1.0e-3 + 0.8e-3 * np.cos(phase + 0.4)
    current_n = 0.9e-3 - 0.6e-3 * np.cos(phase + 0.5)
    end_a = 0.6 + 0.4 * np.sin(phase)
    end_b = 0.6 - 0.4 * np.sin(phase)
    loss = 0.8 / vco.coil_loss_ohm(FREQ, 11)
    expected = 0.7e-3 / loss
    assert vco.coupling_ratio(t, current_p, current_n, end_a, end_b, FREQ, 11) == pytest.approx(expected, rel=5e-3)


def test_swing_from_one_end_reads_twice_the_ratio():
    t, phase = record()
    current = 0.7e-3 * np.cos(phase)
    both = vco.coupling_ratio(t, current, current, 0.4 * np.sin(phase), -0.4 * np.sin(phase), FREQ, 11)
    one = vco.coupling_ratio(t, current, current, 0.4 * np.sin(phase), 0 * phase, FREQ, 11)
    assert one == pytest.approx(2 * both, rel=5e-3)


def test_lower_q_reads_a_larger_loss():
    t, phase = record()
    current = 0.7e-3 * np.cos(phase)
    high = vco.coupling_ratio(t, current, current, 0.4 * np.sin(phase), -0.4 * np.sin(phase), FREQ, 12)
    low = vco.coupling_ratio(t, current, current, 0.4 * np.sin(phase), -0.4 * np.sin(phase), FREQ, 10)
    assert high > low


@pytest.mark.parametrize("which", ["current_p", "current_n", "end_a", "end_b"])
def test_missing_wave_fails(which):
    t, phase = record()
    waves = dict(current_p=np.cos(phase), current_n=np.cos(phase), end_a=np.sin(phase), end_b=-np.sin(phase))
    waves[which] = None
    with pytest.raises(measure.MeasurementError):
        vco.coupling_ratio(t, waves["current_p"], waves["current_n"], waves["end_a"], waves["end_b"], FREQ, 11)


def test_short_or_flat_record_fails():
    t, phase = record(cycles=1.5)
    with pytest.raises(measure.MeasurementError):
        vco.fundamental(t, np.cos(phase), FREQ)
    t, phase = record()
    with pytest.raises(measure.MeasurementError):
        vco.coupling_ratio(t, np.cos(phase), np.cos(phase), 0 * phase + 0.6, 0 * phase + 0.6, FREQ, 11)
    with pytest.raises(measure.MeasurementError):
        vco.fundamental(t, np.cos(phase)[:-5], FREQ)

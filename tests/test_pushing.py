"""Tests of the supply pushing figure"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import vco  # noqa: E402

F_MID = 6.4e9


def run(f, stop=10e-9, steps=50):
    """Waveforms of an oscillator run whose tank 0 rings at f from the start."""
    t = np.arange(int(stop * f * steps) + 1) / (f * steps)
    return {"time": t, "v(tank0)": 0.7 + 0.4 * np.sin(2 * np.pi * f * t)}


# known answers


@pytest.mark.parametrize("shift, expected", [(2.5e6, 50.0), (11e6, 220.0), (0.5e6, 10.0)])
def test_pushing_of_a_known_shift(shift, expected):
    print(f"shift {shift / 1e6:.1f} MHz over 50 mV")
    value = vco.pushing(run(F_MID), run(F_MID + shift), 0.05)
    assert value == pytest.approx(expected, rel=0.02)


def test_pushing_of_equal_runs_is_zero():
    assert vco.pushing(run(F_MID), run(F_MID), 0.05) == pytest.approx(0.0, abs=0.2)


def test_pushing_reads_only_the_window():
    # spoil the first 5 ns with a start 100 MHz off, which the 6 to 10 ns window leaves out
    nominal = run(F_MID)
    stepped = run(F_MID + 2.5e6)
    early = stepped["time"] < 5e-9
    stepped["v(tank0)"][early] = 0.7 + 0.4 * np.sin(2 * np.pi * (F_MID + 100e6) * stepped["time"][early])
    assert vco.pushing(nominal, stepped, 0.05) == pytest.approx(50.0, rel=0.05)


# factor of 2 and sign


def test_pushing_scales_with_the_step():
    nominal, stepped = run(F_MID), run(F_MID + 2.5e6)
    assert vco.pushing(nominal, stepped, 0.025) == pytest.approx(2 * vco.pushing(nominal, stepped, 0.05), rel=1e-6)
    assert vco.pushing(nominal, stepped, 0.05) == pytest.approx(50.0, rel=0.02)


@pytest.mark.parametrize("step", [0.05, -0.05])
def test_pushing_is_a_magnitude_in_either_direction(step):
    up = vco.pushing(run(F_MID), run(F_MID + 2.5e6), step)
    down = vco.pushing(run(F_MID), run(F_MID - 2.5e6), step)
    assert up > 0 and down > 0
    assert up == pytest.approx(down, rel=0.02)
    assert up == pytest.approx(50.0, rel=0.02)


def test_supply_pushing_in_hz_per_volt():
    assert measure.supply_pushing(6.4e9, 6.4025e9, 0.05) == pytest.approx(50e6)
    assert measure.supply_pushing(6.4025e9, 6.4e9, 0.05) == pytest.approx(50e6)


# garbled input


@pytest.mark.parametrize("nominal, stepped, step", [
    pytest.param(6.4e9, 6.4025e9, 0.0, id="zero step"),
    pytest.param(6.4e9, np.nan, 0.05, id="nan"),
    pytest.param(6.4e9, "6.4 GHz", 0.05, id="text"),
    pytest.param(None, 6.4e9, 0.05, id="missing"),
    pytest.param(-6.4e9, 6.4e9, 0.05, id="negative"),
    pytest.param(6.4e9, 6.4e9, np.inf, id="infinite step"),
])
def test_supply_pushing_rejects_garbled_figures(nominal, stepped, step):
    with pytest.raises(measure.MeasurementError):
        measure.supply_pushing(nominal, stepped, step)


def test_pushing_rejects_a_run_without_oscillation():
    flat = run(F_MID)
    flat["v(tank0)"] = np.full(flat["time"].size, 0.7)
    with pytest.raises(measure.MeasurementError):
        vco.pushing(run(F_MID), flat, 0.05)


def test_pushing_rejects_a_garbled_run():
    garbled = run(F_MID)
    garbled["v(tank0)"][100] = np.nan
    with pytest.raises(measure.MeasurementError):
        vco.pushing(run(F_MID), garbled, 0.05)

"""Tests of the spread over the pump bench's mismatch samples"""

import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import pump_samples  # noqa: E402


def samples(low, middle, high):
    return [{"spe_ps_0p3": a, "spe_ps_0p575": b, "spe_ps_0p85": c} for a, b, c in zip(low, middle, high)]


def test_spread_known_answer():
    print("spread of four samples at three vtune points", flush=True)
    rows = samples([-3.0, -1.0, 1.0, 3.0], [0.0, 0.0, 0.0, 0.0], [2.0, 2.0, 2.0, 2.0])
    assert pump_samples.spread(rows) == pytest.approx(np.sqrt(20.0 / 3.0))


def test_spread_catches_a_doubled_deviation():
    rows = samples([-6.0, -2.0, 2.0, 6.0], [0.0, 0.0, 0.0, 0.0], [2.0, 2.0, 2.0, 2.0])
    assert pump_samples.spread(rows) == pytest.approx(2 * np.sqrt(20.0 / 3.0))


def test_spread_takes_the_widest_point_in_either_order():
    wide, narrow = [-4.0, 0.0, 4.0], [-1.0, 0.0, 1.0]
    assert pump_samples.spread(samples(wide, narrow, narrow)) == pytest.approx(4.0)
    assert pump_samples.spread(samples(narrow, narrow, wide)) == pytest.approx(4.0)


def test_spread_ignores_a_common_offset():
    rows = samples([10.0, 12.0], [20.0, 22.0], [-5.0, -3.0])
    assert pump_samples.spread(rows) == pytest.approx(np.sqrt(2.0))


@pytest.mark.parametrize("rows", [
    [],
    samples([1.0], [2.0], [3.0]),
    [{"spe_ps_0p3": 1.0, "spe_ps_0p575": 2.0}, {"spe_ps_0p3": 2.0, "spe_ps_0p575": 3.0}],
    samples([1.0, float("nan")], [2.0, 3.0], [3.0, 4.0]),
    samples([1.0, "two"], [2.0, 3.0], [3.0, 4.0]),
])
def test_spread_rejects_missing_or_garbled_samples(rows):
    with pytest.raises(measure.MeasurementError):
        pump_samples.spread(rows)

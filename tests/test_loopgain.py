"""Tests of the loop gain, preset band and settling measurements"""

import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import characterise
import loopgain
import measure

POINTS = np.array(loopgain.POINTS)


def third_order(freq, r1=4.6e3, c1=56e-12, c2=2.8e-12, r3=2e3, c3=1.06e-12):
    """Transimpedance from the pump node to vtune of the passive filter with C3 on vtune."""
    s = 2j * np.pi * freq
    first = 1 / (1 / (r1 + 1 / (s * c1)) + s * c2)
    node = 1 / (1 / first + 1 / (r3 + 1 / (s * c3)))
    return node / (1 + s * r3 * c3)


def band(vlock, gain=277e6):
    """Three fit points of a straight tuning curve that reaches 6.4 GHz at vlock."""
    return 6.4e9 + gain * (POINTS - vlock)


def test_crossover_known_answer():
    freq = np.logspace(5, 9, 161)
    unity, margin = loopgain.crossover(freq, third_order(freq), 600e-6, 277e6, sample_period=0)
    assert unity == pytest.approx(3.39e6, rel=0.01)
    assert margin == pytest.approx(57.7, abs=0.3)


def test_crossover_takes_half_a_reference_period_of_delay():
    freq = np.logspace(5, 9, 1601)
    z = third_order(freq)
    unity, sampled = loopgain.crossover(freq, z, 600e-6, 277e6)
    _, continuous = loopgain.crossover(freq, z, 600e-6, 277e6, sample_period=0)
    _, doubled = loopgain.crossover(freq, z, 600e-6, 277e6, sample_period=10e-9)
    assert continuous - sampled == pytest.approx(180 * unity * 5e-9, abs=0.05)
    assert continuous - doubled == pytest.approx(2 * (continuous - sampled), abs=0.05)
    assert sampled == pytest.approx(54.65, abs=0.3)


def test_crossover_without_a_zero_reads_no_margin():
    freq = np.logspace(5, 9, 161)
    _, margin = loopgain.crossover(freq, third_order(freq, r1=20.0), 600e-6, 277e6)
    assert -10 < margin < 3


def test_crossover_follows_gain_and_current():
    freq = np.logspace(5, 9, 161)
    z = third_order(freq)
    base, _ = loopgain.crossover(freq, z, 600e-6, 277e6)
    halved, _ = loopgain.crossover(freq, z, 300e-6, 277e6)
    doubled, _ = loopgain.crossover(freq, z, 600e-6, 554e6)
    assert halved < 0.7 * base
    assert doubled > 1.4 * base


def test_crossover_margin_falls_with_varactor_load():
    freq = np.logspace(5, 9, 161)
    _, light = loopgain.crossover(freq, third_order(freq, c3=0.2e-12), 600e-6, 340e6, sample_period=0)
    _, heavy = loopgain.crossover(freq, third_order(freq, c3=1.06e-12), 600e-6, 340e6, sample_period=0)
    assert heavy < light - 2
    assert heavy == pytest.approx(55.5, abs=0.5)


def test_crossover_rejects_missing_and_garbled_input():
    freq = np.logspace(5, 9, 161)
    z = third_order(freq)
    with pytest.raises(measure.MeasurementError):
        loopgain.crossover(freq[:1], z[:1], 600e-6, 277e6)
    garbled = z.copy()
    garbled[40] = np.nan
    with pytest.raises(measure.MeasurementError):
        loopgain.crossover(freq, garbled, 600e-6, 277e6)
    with pytest.raises(measure.MeasurementError):
        loopgain.crossover(freq, z, -600e-6, 277e6)

    # a sweep that stops below the crossover has no unity point
    with pytest.raises(measure.MeasurementError):
        loopgain.crossover(freq[:40], z[:40], 600e-6, 277e6)


def test_gains_of_a_curved_band():
    freqs = 6.4e9 + 300e6 * (POINTS - 0.575) - 200e6 * (POINTS - 0.575) ** 2
    assert loopgain.gains(freqs) == pytest.approx([410e6, 300e6, 190e6])
    with pytest.raises(measure.MeasurementError):
        loopgain.gains(freqs[::-1])


def test_lock_point_of_a_straight_band():
    assert loopgain.lock_point(band(0.42)) == pytest.approx(0.42)
    assert loopgain.lock_point(band(0.95)) is None
    with pytest.raises(measure.MeasurementError):
        loopgain.lock_point([6.3e9, np.nan, 6.5e9])
    with pytest.raises(measure.MeasurementError):
        loopgain.lock_point([6.3e9, 6.4e9])


def test_preset_band_nearest_mid_range_in_both_orders():
    curves = {9: band(0.784), 10: band(0.55), 11: band(0.33)}
    assert loopgain.preset_band(curves)[0] == 10
    assert loopgain.preset_band(dict(reversed(list(curves.items()))))[0] == 10

    # a lock point below mid range wins when it is the nearer one
    curves = {4: band(0.37), 5: band(0.80)}
    assert loopgain.preset_band(curves) == (4, pytest.approx(0.37))
    assert loopgain.preset_band(dict(reversed(list(curves.items()))))[0] == 4


def test_preset_band_fails_when_no_band_reaches_the_target():
    with pytest.raises(measure.MeasurementError):
        loopgain.preset_band({0: band(1.2), 1: band(1.5)})
    with pytest.raises(measure.MeasurementError):
        loopgain.main({})


def test_overshoot_of_a_ringing_step():
    offsets = 500 * np.exp(-np.arange(40) / 8.0) * np.cos(np.arange(40) / 4.0)
    expected = -np.min(offsets) / 500 * 100
    assert characterise.overshoot_pct(offsets) == pytest.approx(expected)
    assert characterise.overshoot_pct(-offsets) == pytest.approx(expected)
    assert characterise.overshoot_pct(500 * np.exp(-np.arange(40) / 8.0)) == 0


def test_overshoot_against_a_settled_error():
    ringing = 50 * np.exp(-np.arange(40) / 8.0) * np.cos(np.arange(40) / 4.0)
    expected = -np.min(ringing) / 50 * 100
    print(f"overshoot about -15 ps, expected {expected:.1f} %")
    assert characterise.overshoot_pct(ringing - 15, -15) == pytest.approx(expected)
    assert characterise.overshoot_pct(15 - ringing, 15) == pytest.approx(expected)
    # read against zero, the offset shrinks the start and the swing
    assert characterise.overshoot_pct(ringing - 15) != pytest.approx(expected, rel=0.1)


def test_overshoot_rejects_missing_start():
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_pct([0.0, 10.0, -3.0])
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_pct([500.0])
    with pytest.raises(measure.MeasurementError):
        characterise.overshoot_pct([-15.0, 10.0, -3.0], -15.0)


def test_fit_preset_band_walks_to_the_nearest_lock_point(monkeypatch):
    # band 8 locks at 0.37 V; band 7 locks at 0.63 V and is nearer mid range
    locks = {6: 0.89, 7: 0.63, 8: 0.37, 9: 0.11}
    asked = []

    def curve(number):
        asked.append(number)
        return band(locks[number])

    monkeypatch.setattr(characterise, "band_curve", curve)
    monkeypatch.setattr(characterise, "band_point", lambda number, vt: band(locks[number])[1])
    fit, curves = characterise.fit_preset_band()
    assert sorted(curves) == [7, 8]
    assert fit["band"] == 7
    assert fit["vlock"] == pytest.approx(0.63)
    assert fit["k1"] == pytest.approx(277e6)
    assert asked == [8, 7]


def test_fit_preset_band_moves_off_a_band_that_misses(monkeypatch):
    locks = {8: 1.1, 9: 0.80, 10: 0.55, 11: 0.30}
    monkeypatch.setattr(characterise, "band_curve", lambda number: band(locks[number]))
    monkeypatch.setattr(characterise, "band_point", lambda number, vt: band(locks[number])[1])
    assert characterise.fit_preset_band()[0]["band"] == 10


def test_walk_starts_short_of_a_distant_target(monkeypatch):
    # 70 MHz a band: band 8 sits 355 MHz low, so the walk starts 4 bands up and steps on to 13
    middles = {b: 6.045e9 + 70e6 * (b - 8) for b in range(16)}
    assert characterise.walk_start(middles[8]) == 12
    assert characterise.walk_start(12.8e9 - middles[8]) == 4
    assert characterise.walk_start(6.43e9) == 8
    locks = {b: 0.575 + (6.4e9 - middles[b]) / 277e6 for b in range(16)}
    asked = []

    def curve(number):
        asked.append(number)
        return band(locks[number])

    monkeypatch.setattr(characterise, "band_curve", curve)
    monkeypatch.setattr(characterise, "band_point", lambda number, vt: middles[number])
    assert characterise.fit_preset_band()[0]["band"] == 13
    assert asked == [12, 13, 14]


def write_table(path, locks, gain=300e6, knots=(0.0, 0.3, 0.575, 0.85, 1.2)):
    lines = ["# test table", "band_first 0", f"band_last {len(locks) - 1}", f"vtune_knots {len(knots)}"]
    lines += [f"vtune_knot_{k} {vt}" for k, vt in enumerate(knots)]
    for band, vlock in enumerate(locks):
        lines += [f"f_hz_b{band}_k{k} {6.4e9 + gain * (vt - vlock)}" for k, vt in enumerate(knots)]
    path.write_text("\n".join(lines) + "\n")


def test_committed_fit_picks_the_band_nearest_mid_range(tmp_path):
    table = tmp_path / "table.params"
    write_table(table, [0.80, 0.52, 0.31])
    fit = characterise.committed_fit(table)
    assert fit["band"] == 1
    assert fit["vlock"] == pytest.approx(0.52, abs=1e-6)
    assert fit["k1"] == pytest.approx(300e6, rel=1e-6)
    assert fit["f0"] == pytest.approx(6.4e9 + 300e6 * 0.055, rel=1e-9)

    # the same bands in the other order
    write_table(table, [0.31, 0.52, 0.80])
    assert characterise.committed_fit(table)["band"] == 1


def test_committed_fit_rejects_a_table_without_the_fit_points(tmp_path):
    table = tmp_path / "table.params"
    write_table(table, [0.5], knots=(0.0, 0.3, 0.6, 1.2))
    with pytest.raises(measure.MeasurementError):
        characterise.committed_fit(table)
    table.write_text("band_first 0\nband_last 0\n")
    with pytest.raises(measure.MeasurementError):
        characterise.committed_fit(table)
    with pytest.raises(FileNotFoundError):
        characterise.committed_fit(tmp_path / "missing.params")

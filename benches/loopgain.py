#!/usr/bin/env python3
"""Loop bandwidth and phase margin"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice
import vco

ROOT = spice.ROOT
F_TARGET = 6.4e9
N = 32
REF_PERIOD = 5e-9
POINTS = (0.3, 0.575, 0.85)
MIDDLE = 0.575


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "loopgain"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def quadratic(freqs, points=POINTS):
    """Coefficients (k2, k1, f0) of a band's curve about the middle point."""
    freqs = np.asarray(freqs, dtype=float)
    if freqs.shape != (len(points),) or not np.all(np.isfinite(freqs)) or np.any(freqs <= 0):
        raise measure.MeasurementError(f"tuning curve needs {len(points)} positive frequencies, got {freqs}")
    return np.polyfit(np.array(points) - points[1], freqs, 2)


def lock_point(freqs, target=F_TARGET, points=POINTS):
    """Tuning voltage at which a band's fitted curve reaches the target, or None inside the fit range."""
    k2, k1, f0 = quadratic(freqs, points)
    roots = np.roots([k2, k1, f0 - target]) + points[1]
    roots = [r.real for r in roots if abs(r.imag) < 1e-12 and points[0] <= r.real <= points[-1]]
    return min(roots, key=lambda r: abs(r - points[1])) if roots else None


def preset_band(curves, target=F_TARGET):
    """Band whose lock point lies nearest mid range, the rule of the band search."""
    found = {}
    for band, freqs in curves.items():
        vlock = lock_point(freqs, target)
        if vlock is not None:
            found[band] = vlock
    if not found:
        raise measure.MeasurementError(f"no band reaches {target / 1e9} GHz between {POINTS[0]} and {POINTS[-1]} V")
    band = min(found, key=lambda b: (abs(found[b] - MIDDLE), b))
    return band, found[band]


def gains(freqs, points=POINTS):
    """Oscillator gain in Hz/V at each fit point, from the quadratic through the three."""
    k2, k1, _ = quadratic(freqs, points)
    slopes = np.array([k1 + 2 * k2 * (v - points[1]) for v in points])
    if np.any(slopes <= 0):
        raise measure.MeasurementError(f"tuning curve is not rising: {np.asarray(freqs)}")
    return slopes


def crossover(freq, impedance, current, gain, divide=N, sample_period=REF_PERIOD):
    """Unity-gain frequency and phase margin of the open loop.

    The detector and pump give current/(2 pi) per radian, the filter the given transimpedance,
    the oscillator 2 pi gain/s and the divider 1/N. The detector compares phase once a reference
    period, which delays the loop by half a period on average (e^(-sT/2)).
    """
    freq = np.asarray(freq, dtype=float)
    impedance = np.asarray(impedance, dtype=complex)
    if freq.size < 2 or freq.shape != impedance.shape or not np.all(np.isfinite(impedance)):
        raise measure.MeasurementError("filter impedance is missing or not finite")
    if current <= 0 or gain <= 0:
        raise measure.MeasurementError(f"pump current {current:g} A and gain {gain:g} Hz/V must be positive")
    loop = current * impedance * gain / (divide * 1j * 2 * np.pi * freq)
    loop = loop * np.exp(-1j * np.pi * freq * sample_period)
    magnitude = np.abs(loop)
    below = np.nonzero((magnitude[:-1] >= 1) & (magnitude[1:] < 1))[0]
    if below.size == 0:
        raise measure.MeasurementError("open-loop gain does not cross unity inside the sweep")
    k = below[0]
    weight = np.log(magnitude[k]) / (np.log(magnitude[k]) - np.log(magnitude[k + 1]))
    unity = np.exp(np.log(freq[k]) + weight * (np.log(freq[k + 1]) - np.log(freq[k])))
    # Unwrap from the type-2 loop's -180 degree asymptote, so that a loop with no phase lead
    # reads a margin near or below zero rather than near 360 degrees
    phase = np.unwrap(np.angle(loop))
    phase -= 2 * np.pi * np.round((phase[0] + np.pi) / (2 * np.pi))
    margin = 180 + np.degrees(phase[k] + weight * (phase[k + 1] - phase[k]))
    return unity, margin


def pump_current():
    """UP and DN currents at the fit points, with the pump's reference from the bias block."""
    folder = work_dir("pump_dc")
    body = (ROOT / "benches" / "loop_pump_dc.cir").read_text()
    spice.run(folder, "pump_dc", spice.deck_text("pump current", body))
    up = spice.read_wrdata(folder / "up.txt", ["up"])
    dn = spice.read_wrdata(folder / "dn.txt", ["dn"])
    if len(up["up"]) != len(POINTS) or len(dn["dn"]) != len(POINTS):
        raise measure.MeasurementError("pump current sweep has the wrong number of points")
    currents = np.vstack([up["up"], dn["dn"]])
    if np.any(currents <= 0):
        raise measure.MeasurementError(f"pump currents have the wrong sign: {currents}")
    return currents


def filter_impedance(band, vt):
    """Transimpedance from the pump node to vtune, with the oscillator's varactors on vtune."""
    folder = work_dir(f"filter_b{band}_v{vt}")
    params = dict(vco.BIAS, vt=vt)
    params.update(vco.band_bits(band))
    body = (ROOT / "benches" / "loop_filter_ac.cir").read_text()
    spice.run(folder, "filter", spice.deck_text("filter impedance with the varactor load", body, params,
                                                ["netlists/qvco.spice"]))
    data = spice.read_wrdata(folder / "z.txt", ["real", "imag"])
    return data["time"], data["real"] + 1j * data["imag"]


def open_loop(band, slopes):
    """Pump current, bandwidth and phase margin at each fit point of a band with the given gains."""
    print("pump current with the bias block's reference", flush=True)
    currents = pump_current()
    for index, vt in enumerate(POINTS):
        print(f"vtune {vt} V: UP {currents[0, index] * 1e6:.1f} uA, DN {currents[1, index] * 1e6:.1f} uA", flush=True)
    figure("pump_current_ua", np.mean(currents[:, 1]) * 1e6)

    print("filter impedance with the varactor load, and the open loop at each point with the "
          f"detector's sampling delay of {REF_PERIOD / 2 * 1e9:g} ns", flush=True)
    bandwidths, margins = [], []
    for index, vt in enumerate(POINTS):
        freq, impedance = filter_impedance(band, vt)
        unity, margin = crossover(freq, impedance, np.mean(currents[:, index]), slopes[index])
        print(f"vtune {vt} V: {unity / 1e6:.2f} MHz, {margin:.1f} deg", flush=True)
        bandwidths.append(unity)
        margins.append(margin)
    figure("loop_bandwidth_min_mhz", min(bandwidths) / 1e6)
    figure("loop_bandwidth_max_mhz", max(bandwidths) / 1e6)
    figure("phase_margin_min_deg", min(margins))


def main(table):
    if not table:
        raise measure.MeasurementError("the oscillator bench returned no tuning table")
    start = resource.getrusage(resource.RUSAGE_CHILDREN)
    band, vlock = preset_band(table)
    slopes = gains(table[band])
    print(f"preset band {band}, lock point {vlock:.3f} V, gain "
          + ", ".join(f"{k / 1e6:.0f}" for k in slopes) + " MHz/V at " + ", ".join(f"{v}" for v in POINTS) + " V",
          flush=True)
    open_loop(band, slopes)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"loop gain runs: {(usage.ru_utime + usage.ru_stime - start.ru_utime - start.ru_stime) / 60:.2f} "
          "CPU minutes", flush=True)

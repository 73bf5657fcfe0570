#!/usr/bin/env python3
"""Quadrature at the buffer outputs from six starts"""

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
FULL = os.environ.get("QUADRATURE_FULL") == "1"
WINDOW = 5e-9
LIMIT = 100e-9 if FULL else 40e-9
AGREE_DEG = 0.5
SETTLE_DEG = 1.0
STEP = 3.125e-12
WAVES = ["clk0_p", "clk0_n", "clk90_p", "clk90_n", "tank0", "tank1", "tank2", "tank3"]

STARTS = {
    "supply": dict(supply_ramp=1, tail_start=0, pattern=None),
    "tail": dict(supply_ramp=0, tail_start=1, pattern=None),
    "minus90": dict(supply_ramp=0, tail_start=0, pattern="-90"),
    "antiphase": dict(supply_ramp=0, tail_start=0, pattern="antiphase"),
    "pairs": dict(supply_ramp=0, tail_start=0, pattern="pairs"),
    "late30": dict(supply_ramp=0, tail_start=0, pattern="+90late"),
    "loads": dict(supply_ramp=0, tail_start=0, pattern="+90", load90=1.05),
}
PHY_LOAD = 150e-15
SAMPLE_STARTS = ("supply", "minus90")
SPREAD_BANDS = (0, 8, 15)
SPREAD_TUNE = (0.3, 0.85)


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "quadrature"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def window_lag(data, start, stop):
    """Lag of the 90 degree pair behind the 0 degree pair over one window, or None."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    t = data["time"][keep]
    tanks = [measure.amplitude(t, data[f"v(tank{k})"][keep]) for k in range(4)]
    floor = 0.5 * float(np.mean(tanks))
    i_pair = data["v(clk0_p)"][keep] - data["v(clk0_n)"][keep]
    q_pair = data["v(clk90_p)"][keep] - data["v(clk90_n)"][keep]
    return measure.pair_lag_deg(t, i_pair, q_pair, floor)


def run_start(name, settings, band, vt, limit):
    """One start, stopped once two successive windows agree; returns its waveforms and lags."""
    params = dict(kick=vco.KICK, vt=vt, supply_ramp=settings["supply_ramp"],
                  tail_start=settings["tail_start"], load0=PHY_LOAD,
                  load90=PHY_LOAD * settings.get("load90", 1.0))
    params.update(vco.band_bits(band))
    params.update(vco.kicks(settings["pattern"]))
    body = (ROOT / "benches" / "quadrature.cir").read_text()
    text = spice.deck_text(f"quadrature, {name} start", body, params,
                           ["netlists/qvco.spice", "netlists/divider.spice"])
    folder = work_dir(name)
    session = spice.Session(folder, name, text)
    lags = []
    stop = WINDOW
    session.command(f"stop when time > {stop:.4e}")
    session.command(f"tran {STEP:.3e} {limit:.4e} 0 {STEP:.3e}")
    while True:
        session.command("wrdata quadrature.txt " + " ".join(f"v({w})" for w in WAVES))
        data = spice.read_wrdata(folder / "quadrature.txt", [f"v({w})" for w in WAVES])
        lags.append(window_lag(data, stop - WINDOW, stop))
        settled = measure.settled_lag(lags, AGREE_DEG) is not None
        if (settled and not FULL) or stop >= limit * (1 - 1e-6):
            break

        # step the breakpoint one window on and carry on
        stop = min(stop + WINDOW, limit)
        session.command("delete all")
        if stop < limit * (1 - 1e-6):
            session.command(f"stop when time > {stop:.4e}")
        session.command("resume")
    session.close()
    return data, lags


def one_start(name, band=8, vt=0.575, limit=LIMIT):
    label = name if (band, vt) == (8, 0.575) else f"{name}_b{band}_v{round(vt * 1000)}"
    data, lags = run_start(label, STARTS[name], band, vt, limit)
    text = " ".join("-" if lag is None else f"{lag:.1f}" for lag in lags)
    error = measure.start_error_deg(lags, AGREE_DEG)
    index = measure.settled_lag(lags, AGREE_DEG)
    state = "not settled" if index is None else f"settled by {(index + 1) * WINDOW * 1e9:.0f} ns"
    print(f"{label}: lags by window {text}; {state}, error {error:.2f} deg", flush=True)
    return label, error, data, lags


def settle_ns(data, lags):
    """Time for the 30 degree late start to come within 1 degree of its final lag."""
    index = measure.settled_lag(lags, AGREE_DEG)
    if index is None:
        raise measure.MeasurementError("the 30 degree late start did not settle")
    i_pair = data["v(clk0_p)"] - data["v(clk0_n)"]
    q_pair = data["v(clk90_p)"] - data["v(clk90_n)"]
    times, cycle_lags = measure.cycle_lags_deg(data["time"], i_pair, q_pair)
    return measure.settle_time(times, cycle_lags, lags[index], SETTLE_DEG) * 1e9


def main():
    sample = os.environ.get("SIGNOFF_SEED", "") not in ("", "0")
    names = SAMPLE_STARTS if sample else tuple(STARTS)
    print(f"{len(names)} starts at band 8, vtune 0.575 V, each to two windows of "
          f"{WINDOW * 1e9:.0f} ns agreeing within {AGREE_DEG} deg, at most {LIMIT * 1e9:.0f} ns", flush=True)
    errors = {}
    for name in names:
        label, error, data, lags = one_start(name)
        errors[label] = error
        if name == "late30":
            if measure.settled_lag(lags, AGREE_DEG) is None:
                print("late30 start did not settle; settle_ns reads the run length", flush=True)
                figure("settle_ns", LIMIT * 1e9)
            else:
                figure("settle_ns", settle_ns(data, lags))
    if not sample:
        print("supply-ramp start at bands 0, 8 and 15, vtune 0.3 and 0.85 V", flush=True)
        for band in SPREAD_BANDS:
            for vt in SPREAD_TUNE:
                label, error, _, _ = one_start("supply", band, vt)
                errors[label] = error
    for label, error in errors.items():
        figure(f"error_deg_{label}", error)
    figure("error_deg", measure.worst_magnitude(list(errors.values())))
    figure("cpu_minutes", child_cpu_minutes())


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)

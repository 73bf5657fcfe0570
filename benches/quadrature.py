#!/usr/bin/env python3
"""Quadrature at the buffer outputs from several starts"""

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
# A window of 4 ns holds 25 cycles. Windows end every half window, so a start is judged as soon as
# the two windows before that point agree, rather than only at whole windows from the start. Under
# mismatch a kicked start's error still falls by about 0.4 deg over the next 30 ns after it is
# judged (doc/failures/quadrature-loads-mismatch.md).
WINDOW = 4e-9
APART = 2
CHECK = WINDOW / APART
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
    "loads90": dict(supply_ramp=0, tail_start=0, pattern="+90", load90=1.05),
    "loads0": dict(supply_ramp=0, tail_start=0, pattern="+90", load0=1.05),
}
PHY_LOAD = 150e-15
SPACINGS = ("0", "90", "180", "270")

# Runs as (start, band, vtune): every corner, the mismatch samples, and the spread of band and
# vtune that only make quadrature-full adds
CORNER_RUNS = [(name, 8, 0.575) for name in STARTS] + [("supply", 0, 0.3), ("supply", 15, 0.85)]
SAMPLE_RUNS = [("supply", 8, 0.575), ("loads90", 8, 0.575), ("loads0", 8, 0.575)]
SPREAD_RUNS = [("supply", 0, 0.85), ("supply", 8, 0.3), ("supply", 8, 0.85), ("supply", 15, 0.3)]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "quadrature"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def child_cpu_seconds():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def column(data, name):
    if name not in data:
        raise measure.MeasurementError(f"the run wrote no {name}")
    return data[name]


def pairs(data):
    """The 0 and 90 degree output pairs as differences, read where a receiver switches."""
    i_pair = column(data, "v(clk0_p)") - column(data, "v(clk0_n)")
    q_pair = column(data, "v(clk90_p)") - column(data, "v(clk90_n)")
    return column(data, "time"), i_pair, q_pair


def window_spacings(data, start, stop):
    """Four edge spacings and two duty cycles over one window, or None below the amplitude floor."""
    t, i_pair, q_pair = pairs(data)
    keep = (t >= start) & (t <= stop)
    tanks = [measure.amplitude(t[keep], column(data, f"v(tank{k})")[keep]) for k in range(4)]
    floor = 0.5 * float(np.mean(tanks))
    return measure.pair_spacings(t[keep], i_pair[keep], q_pair[keep], floor)


def run_start(name, settings, band, vt, limit):
    """One start, stopped once two successive windows agree; returns its waveforms and the windows
    that end every CHECK."""
    params = dict(kick=vco.KICK, vt=vt, supply_ramp=settings["supply_ramp"],
                  tail_start=settings["tail_start"], load0=PHY_LOAD * settings.get("load0", 1.0),
                  load90=PHY_LOAD * settings.get("load90", 1.0))
    params.update(vco.band_bits(band))
    params.update(vco.kicks(settings["pattern"]))
    body = (ROOT / "benches" / "quadrature.cir").read_text()
    text = spice.deck_text(f"quadrature, {name} start", body, params,
                           ["netlists/qvco.spice", "netlists/divider.spice"])
    folder = work_dir(name)
    session = spice.Session(folder, name, text)
    windows = []
    stop = WINDOW
    session.command(f"stop when time > {stop:.4e}")
    session.command(f"tran {STEP:.3e} {limit:.4e} 0 {STEP:.3e}")
    while True:
        session.command("wrdata quadrature.txt " + " ".join(f"v({w})" for w in WAVES))
        data = spice.read_wrdata(folder / "quadrature.txt", [f"v({w})" for w in WAVES])
        windows.append(window_spacings(data, stop - WINDOW, stop))
        settled = measure.settled_window(spacings(windows), AGREE_DEG, APART) is not None
        if (settled and not FULL) or stop >= limit * (1 - 1e-6):
            break

        # step the breakpoint on and carry on
        stop = min(stop + CHECK, limit)
        session.command("delete all")
        if stop < limit * (1 - 1e-6):
            session.command(f"stop when time > {stop:.4e}")
        session.command("resume")
    session.close()
    return data, windows


def spacings(windows):
    return [None if window is None else window["spacings"] for window in windows]


def label_of(name, band, vt):
    return name if (band, vt) == (8, 0.575) else f"{name}_b{band}_v{round(vt * 1000)}"


def one_start(name, band=8, vt=0.575, limit=LIMIT):
    """Run one start and print its error, its settled spacings and duty cycles and its CPU time."""
    label = label_of(name, band, vt)
    spent = child_cpu_seconds()
    data, windows = run_start(label, STARTS[name], band, vt, limit)
    seconds = child_cpu_seconds() - spent

    # report each window's worst spacing and its largest move from the window before it
    angles = spacings(windows)
    worst = " ".join("-" if window is None else f"{measure.spacing_error_deg(window):.2f}" for window in angles)
    moves = " ".join("-" if None in (before, after) else
                     f"{max(measure.lag_difference_deg(a, b) for a, b in zip(before, after)):.2f}"
                     for before, after in zip(angles, angles[APART:]))
    error = measure.start_error_deg(angles, AGREE_DEG, APART)
    index = measure.settled_window(angles, AGREE_DEG, APART)
    if index is None:
        state = "not settled"
    else:
        departures = [measure.quadrature_error_deg(angle) for angle in angles[index]]
        state = (f"settled by {(WINDOW + index * CHECK) * 1e9:.1f} ns, "
                 f"worst spacing {SPACINGS[departures.index(max(departures))]}")
    end = data["time"][-1]
    print(f"{label}: worst spacing of the windows ending every {CHECK * 1e9:.1f} ns {worst}; moves {moves}; "
          f"{state}, error {error:.2f} deg, {seconds:.0f} CPU s over {end * 1e9:.0f} ns "
          f"({data['time'].size} time points, {seconds / (end * 1e9):.2f} CPU s a ns)", flush=True)

    # the settled window, else the last one that read
    figure(f"error_deg_{label}", error)
    shown = windows[index] if index is not None else next((w for w in reversed(windows) if w), None)
    if shown is not None:
        for phase, value in zip(SPACINGS, shown["spacings"]):
            figure(f"spacing_{phase}_deg_{label}", value)
        figure(f"duty_clk0_pct_{label}", shown["duty"][0])
        figure(f"duty_clk90_pct_{label}", shown["duty"][1])
    figure(f"cpu_seconds_{label}", seconds)
    return label, error, data, windows


def settle_ns(data, windows):
    """Time for the 30 degree late start to come within 1 degree of its final lag."""
    index = measure.settled_window(spacings(windows), AGREE_DEG, APART)
    if index is None:
        raise measure.MeasurementError("the 30 degree late start did not settle")
    times, cycle_lags = measure.cycle_lags_deg(*pairs(data))
    return measure.settle_time(times, cycle_lags, windows[index]["spacings"][0], SETTLE_DEG) * 1e9


def main():
    sample = os.environ.get("SIGNOFF_SEED", "") not in ("", "0")
    runs = SAMPLE_RUNS if sample else CORNER_RUNS + (SPREAD_RUNS if FULL else [])
    print(f"{len(runs)} starts, each to two successive windows of {WINDOW * 1e9:.0f} ns whose four spacings "
          f"agree within {AGREE_DEG} deg, read every {CHECK * 1e9:.1f} ns, at most {LIMIT * 1e9:.0f} ns", flush=True)
    errors = []
    for name, band, vt in runs:
        _, error, data, windows = one_start(name, band, vt)
        errors.append(error)
        if name == "late30":
            if measure.settled_window(spacings(windows), AGREE_DEG, APART) is None:
                print("late30 start did not settle; settle_ns reads the run length", flush=True)
                figure("settle_ns", LIMIT * 1e9)
            else:
                figure("settle_ns", settle_ns(data, windows))
    figure("error_deg", measure.worst_magnitude(errors))
    figure("cpu_minutes", child_cpu_seconds() / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)

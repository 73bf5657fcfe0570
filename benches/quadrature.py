#!/usr/bin/env python3
"""Quadrature at the buffer outputs from four starts"""

import os
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

ROOT = spice.ROOT
BAND = 8
PERIOD = 1 / 6.4e9
KICK = 3e-3
# Each start runs to the first of these times at which it holds +90 degrees
CHECKPOINTS = (20e-9, 200e-9)
WINDOW = 5e-9
SETTLED_DEG = 10.0
STEADY_DEG = 2.0
WAVES = ["clk0_p", "clk0_n", "clk90_p", "clk90_n", "tank0", "tank1", "tank2", "tank3"]

STARTS = {
    "supply": dict(supply_ramp=1, tail_start=0, pattern=None),
    "tail": dict(supply_ramp=0, tail_start=1, pattern=None),
    "minus90": dict(supply_ramp=0, tail_start=0, pattern=[0, 3, 2, 1]),
    "antiphase": dict(supply_ramp=0, tail_start=0, pattern="antiphase"),
}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "quadrature"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def kick_params(pattern):
    """Delays and signs of the four tank kicks."""
    if pattern is None:
        steps, signs = [0, 0, 0, 0], [0, 0, 0, 0]
    elif pattern == "antiphase":
        steps, signs = [0, 0, 0, 0], [1, -1, 1, -1]
    else:
        steps, signs = pattern, [1, 1, 1, 1]
    params = {}
    for tank in range(4):
        params[f"delay{tank}"] = 1e-12 + steps[tank] * PERIOD / 4
        params[f"sign{tank}"] = signs[tank]
    return params


def run_start(name, settings, tstop):
    params = dict(tstop=tstop, kick=KICK, supply_ramp=settings["supply_ramp"],
                  tail_start=settings["tail_start"])
    params.update({f"bit{bit}": (BAND >> bit) & 1 for bit in range(4)})
    params.update(kick_params(settings["pattern"]))
    body = (ROOT / "benches" / "quadrature.cir").read_text()
    folder = work_dir(f"{name}_{tstop * 1e9:.0f}ns")
    start = time.time()
    spice.run(folder, name, spice.deck_text(f"quadrature, {name} start", body, params,
                                            ["netlists/qvco.spice", "netlists/divider.spice"]))
    print(f"# {name} to {tstop * 1e9:.0f} ns: {time.time() - start:.0f} s", flush=True)
    return spice.read_wrdata(folder / "quadrature.txt", [f"v({w})" for w in WAVES])


def output_lag(data, start, stop):
    """Lag of the 90 degree pair behind the 0 degree pair, in degrees, or None."""
    keep = (data["time"] >= start) & (data["time"] <= stop)
    t = data["time"][keep]
    i_pair = data["v(clk0_p)"][keep] - data["v(clk0_n)"][keep]
    q_pair = data["v(clk90_p)"][keep] - data["v(clk90_n)"][keep]
    try:
        return measure.phase_lag_deg(t, i_pair, q_pair, 0.0, 0.0)
    except measure.MeasurementError:
        return None


def circular_difference(a, b):
    return abs((a - b + 180) % 360 - 180)


def one_start(name):
    """Runs a start to successive checkpoints; returns its error in degrees and a note."""
    settings = STARTS[name]
    for tstop in CHECKPOINTS:
        data = run_start(name, settings, tstop)
        earlier = output_lag(data, tstop - 2 * WINDOW, tstop - WINDOW)
        last = output_lag(data, tstop - WINDOW, tstop)
        text = "none" if last is None else f"{last:.2f}"
        print(f"{name}: lag at {tstop * 1e9:.0f} ns {text} deg", flush=True)
        if earlier is not None and last is not None:
            error = measure.quadrature_error_deg(last)
            held = circular_difference(earlier, last) < STEADY_DEG
            if error < SETTLED_DEG and measure.quadrature_error_deg(earlier) < SETTLED_DEG:
                return error, f"+90 by {tstop * 1e9:.0f} ns"
            # A wrong mode held steadily is taken as kept, which can only overstate the error
            if held:
                return error, f"holds {last:.0f} deg at {tstop * 1e9:.0f} ns"
    if last is None:
        return 180.0, "no steady quadrature at the outputs by 200 ns"
    return measure.quadrature_error_deg(last), f"lag {last:.0f} deg at 200 ns"


def main():
    print(f"four starts at band {BAND}, vtune 0.575 V", flush=True)
    with ThreadPoolExecutor(max_workers=2) as pool:
        results = dict(zip(STARTS, pool.map(one_start, STARTS)))
    for name, (error, note) in results.items():
        print(f"{name}: {note}", flush=True)
        figure(f"error_deg_{name}", error)
    figure("error_deg", measure.worst_magnitude([error for error, _ in results.values()]))


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)

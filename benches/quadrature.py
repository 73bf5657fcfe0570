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
import vco

ROOT = spice.ROOT
BAND = 8
# Every start is read at 12 ns, which can only overstate the error of a start that reaches +90
# later; QUADRATURE_FULL=1 runs every start to 200 ns
STOP = 200e-9 if os.environ.get("QUADRATURE_FULL") == "1" else 12e-9
WINDOW = 5e-9
SETTLED_DEG = 10.0
WAVES = ["clk0_p", "clk0_n", "clk90_p", "clk90_n", "tank0", "tank1", "tank2", "tank3"]

STARTS = {
    "supply": dict(supply_ramp=1, tail_start=0, pattern=None),
    "tail": dict(supply_ramp=0, tail_start=1, pattern=None),
    "minus90": dict(supply_ramp=0, tail_start=0, pattern="-90"),
    "antiphase": dict(supply_ramp=0, tail_start=0, pattern="antiphase"),
}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "quadrature"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def run_start(name, settings, tstop):
    params = dict(tstop=tstop, kick=vco.KICK, supply_ramp=settings["supply_ramp"],
                  tail_start=settings["tail_start"])
    params.update(vco.band_bits(BAND))
    params.update(vco.kicks(settings["pattern"]))
    body = (ROOT / "benches" / "quadrature.cir").read_text()
    folder = work_dir(name)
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


def one_start(name):
    """Error of one start read over the last window of the run, and a note."""
    data = run_start(name, STARTS[name], STOP)
    earlier = output_lag(data, STOP - 2 * WINDOW, STOP - WINDOW)
    last = output_lag(data, STOP - WINDOW, STOP)
    if last is None:
        return 180.0, f"no steady quadrature at the outputs at {STOP * 1e9:.0f} ns"
    error = measure.quadrature_error_deg(last)
    held = earlier is not None and max(error, measure.quadrature_error_deg(earlier)) < SETTLED_DEG
    state = "holds +90" if held else "does not hold +90"
    return error, f"lag {last:.1f} deg at {STOP * 1e9:.0f} ns, {state}"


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

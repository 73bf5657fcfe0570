#!/usr/bin/env python3
"""Crossing corners"""

import argparse
import math
import os
import re
import resource
import subprocess
import sys
import threading
import time
import tomllib
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "crossings"
CONFIGS = [ROOT / "signoff" / "quadclock.limits.toml", ROOT / "signoff" / "quadclock.toml"]

FULL = ("pump", "oscillator", "settled", "divider", "quadrature", "misc")
COIL = ("oscillator", "settled", "divider", "quadrature")

# Process, supply and temperature crossed inside the specification's 1.14 to 1.26 V and -40 to 125 C
CROSSINGS = {
    "ss_cold": dict(process="ss", vdd=1.14, temp=-40, res="wcs", cap="wcs", hbt="wcs", coil_q=10,
                    benches=FULL),
    "ff_hot": dict(process="ff", vdd=1.14, temp=125, res="bcs", cap="bcs", hbt="bcs", coil_q=12,
                   benches=FULL),
    "ff_slow_passives": dict(process="ff", vdd=1.2, temp=25, res="wcs", cap="wcs", hbt="bcs", coil_q=10,
                             benches=FULL),
    "ss_fast_passives": dict(process="ss", vdd=1.2, temp=25, res="bcs", cap="bcs", hbt="wcs", coil_q=12,
                             benches=FULL),
    "ff_slow_passives_q12": dict(process="ff", vdd=1.2, temp=25, res="wcs", cap="wcs", hbt="bcs", coil_q=12,
                                 benches=COIL),
    "ss_fast_passives_q10": dict(process="ss", vdd=1.2, temp=25, res="bcs", cap="bcs", hbt="wcs", coil_q=10,
                                 benches=COIL),
}

# Rows of the configuration that each bench's figures are judged against
SOURCE = {"pump": "pump", "oscillator": "blocks", "settled": "settled", "divider": "blocks", "quadrature": "quadrature", "misc": "misc"}

# The window's trip points carry the comparators' 15 mV offset budget, and the buffer's
# differential output must clear the quadrature bench's floor of half its 0.35 V input
OWN_ROWS = [
    dict(name="window_lo", figure="misc.trip_lo_v", min=0.335, max=0.365, unit="V"),
    dict(name="window_mid", figure="misc.trip_mid_v", min=0.56, max=0.59, unit="V"),
    dict(name="window_hi", figure="misc.trip_hi_v", min=0.785, max=0.815, unit="V"),
    dict(name="buffer_floor", figure="misc.buf_diff_pp_mv", min=350, unit="mV"),
]

# Figures printed beside the rows, for reading a failure
CONTEXT = {
    "pump": ["pump_up_ua_0p575", "pump_dn_ua_0p575", "ripple_mv"],
    "oscillator": ["preset_band", "k_mhz_per_v", "pump_current_ua", "current_ma"],
    "settled": ["preset_band", "pump_current_ua"],
    "divider": [],
    "quadrature": [],
    "misc": ["buf_current_ma", "buf_swing_mv", "buf_pole_ghz", "buf_tail_headroom_mv", "kick_mv"],
}

TUNE_POINTS = (0.3, 0.575, 0.85)
EDGE_BANDS = (0, 1, 14, 15)
SUPPLY_STARTS = ((8, 0.575), (0, 0.3), (15, 0.85))

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*)\s*=\s*(\S+)\s*$")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# Corner files

def settings(name):
    crossing = CROSSINGS[name]
    return {key: crossing[key] for key in ("process", "vdd", "temp", "res", "cap", "hbt", "coil_q")}


def write_corner(name, folder, values=None, seed=0):
    """Header and cell netlist of one crossing, with the extracted bank_ring in place of its schematic."""
    folder.mkdir(parents=True, exist_ok=True)
    header = folder / "header.spice"
    header.write_text(spice.header_text(name, values or settings(name), seed))
    extracted = ROOT / "build" / "extracted" / "bank_ring_merged.spice"
    if not extracted.exists():
        raise spice.SimulationError(f"no extracted bank_ring: run 'make extracted' ({extracted})")
    cells = [path for path in sorted((ROOT / "build" / "xschem").glob("*.spice")) if path.stem != "bank_ring"]
    netlist = folder / "cells.spice"
    netlist.write_text("".join(f'.include "{path}"\n' for path in cells + [extracted]))
    return header, netlist


def environment(name, folder, header, netlist, values=None, seed=0):
    """The variables that signoff sets for a command, so the benches read the crossing's corner."""
    env = dict(os.environ, SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_CORNER=name,
               SIGNOFF_DIR=str(folder), SIGNOFF_SEED=str(seed), OMP_NUM_THREADS="1")
    for key, value in (values or settings(name)).items():
        env[f"SIGNOFF_{key.upper()}"] = str(value)
    return env


# Rows and tables

def load_rows(paths=CONFIGS):
    """Rows that hold at every corner, without samples or stretch, and the project's own."""
    rows = []
    for path in paths:
        with open(path, "rb") as handle:
            config = tomllib.load(handle)
        for row in config.get("spec", []):
            if "figure" not in row or not ("min" in row or "max" in row):
                raise ValueError(f"{path}: row {row.get('name')} has no figure or limit")
            if row.get("samples") or row.get("stretch") or row.get("corners"):
                continue
            rows.append(row)
    return rows + OWN_ROWS


def parse_figures(text):
    """Figures printed as 'name = number'; a figure that is not a finite number is an error."""
    figures = {}
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match:
            continue
        name, value = match.groups()
        try:
            number = float(value)
        except ValueError:
            raise measure.MeasurementError(f"figure {name} reads '{value}'") from None
        if not math.isfinite(number):
            raise measure.MeasurementError(f"figure {name} is {value}")
        figures[name] = number
    return figures


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    if "min" in row and "max" in row:
        return f"{row['min']:g} to {row['max']:g}{unit}"
    if "min" in row:
        return f"at least {row['min']:g}{unit}"
    return f"at most {row['max']:g}{unit}"


def judge(value, row):
    """True where the value meets the row; a missing value never does."""
    if value is None:
        return False
    if not math.isfinite(value):
        raise measure.MeasurementError(f"{row['figure']} is not a finite number")
    return ("min" not in row or value >= row["min"]) and ("max" not in row or value <= row["max"])


def table_rows(bench, figures, rows):
    """(figure, value, limit, met) for every row of the bench, then its context figures."""
    source = SOURCE[bench]
    wanted = EXPECTED[bench]
    lines = []
    for row in rows:
        group, name = row["figure"].split(".", 1)
        if group != source or name not in wanted:
            continue
        value = figures.get(name)
        met = judge(value, row)
        shown = "no figure" if value is None else f"{value:.4g}"
        result = "met" if met else ("missed" if value is not None else "stopped")
        lines.append((name, shown, limit_text(row), result))
    for name in CONTEXT[bench]:
        if name in figures:
            lines.append((name, f"{figures[name]:.4g}", "", ""))
    return lines


def markdown(title, lines):
    text = [f"### {title}", "", "| Figure | Value | Limit | Result |", "|---|---|---|---|"]
    text += [f"| `{name}` | {value} | {limit} | {result} |" if result or limit else f"| `{name}` | {value} | | |"
             for name, value, limit, result in lines]
    return "\n".join(text) + "\n"


# Benches, each run in its own process with the crossing's environment

def oscillator():
    import characterise
    import loopgain
    import vco

    runs = {}

    def run(band, vt):
        if (band, vt) not in runs:
            data = vco.transient(f"tune_b{band}_v{vt}", band, vt, 10e-9)
            frequency = vco.frequency(data, 6e-9, 10e-9)
            amplitudes = vco.tank_amplitudes(data, 6e-9, 10e-9)
            print(f"band {band:2d} vtune {vt:.3f} V: {frequency / 1e9:.4f} GHz, tanks "
                  + " ".join(f"{value:.3f}" for value in amplitudes) + " V", flush=True)
            runs[(band, vt)] = (frequency, amplitudes, data)
        return runs[(band, vt)][0]

    # Walk to the preset band, then the two ends of the code
    print("tuning walk from band 8 to the preset band", flush=True)
    curves = characterise.walk_bands(lambda band: [run(band, vt) for vt in TUNE_POINTS])
    print("bands 0, 1, 14 and 15 at 0.3 and 0.85 V", flush=True)
    for band in EDGE_BANDS:
        for vt in (TUNE_POINTS[0], TUNE_POINTS[-1]):
            run(band, vt)

    low = {band: runs[(band, TUNE_POINTS[0])][0] for band, vt in runs if vt == TUNE_POINTS[0]}
    high = {band: runs[(band, TUNE_POINTS[-1])][0] for band, vt in runs if vt == TUNE_POINTS[-1]}
    figure("f_low_ghz", min(low.values()) / 1e9)
    figure("f_high_ghz", max(high.values()) / 1e9)
    figure("band_overlap", neighbour_overlap(low, high))
    amplitudes = [value for _, tanks, _ in runs.values() for value in tanks]
    figure("tank_amplitude_min_v", min(amplitudes))
    figure("tank_amplitude_max_v", max(amplitudes))

    band, vlock = loopgain.preset_band(curves)
    figure("preset_band", band)
    figure("k_mhz_per_v", (curves[band][-1] - curves[band][0]) / (TUNE_POINTS[-1] - TUNE_POINTS[0]) / 1e6)
    data = runs[(band, TUNE_POINTS[1])][2]
    ratios = vco.swing_ratios(data, 6e-9, 10e-9)
    figure("swing_ratio_min", min(ratios))
    figure("swing_ratio_max", max(ratios))
    figure("current_ma", float(vco.window(data, 6e-9, 10e-9)["i(vosc)"].mean()) * 1e3)

    print("growth of small +90 and antiphase starts at band 8", flush=True)
    wanted = vco.mode_growth("+90")
    antiphase = vco.mode_growth("antiphase")
    if wanted <= 0:
        raise measure.MeasurementError(f"the +90 start does not grow ({wanted:.3g} /s)")
    figure("antiphase_gain_ratio", antiphase / wanted)

    loopgain.main({band: curves[band]})


def neighbour_overlap(low, high):
    """Least overlap of the adjacent band pairs among the bands run, as in the full sweep."""
    if set(low) != set(high):
        raise measure.MeasurementError(f"bands {sorted(set(low) ^ set(high))} lack a tuning end")
    pairs = [band for band in sorted(low) if band + 1 in low]
    if not pairs:
        raise measure.MeasurementError("no two adjacent bands were run")
    return min(measure.band_overlap([low[band], low[band + 1]], [high[band], high[band + 1]])
               for band in pairs)


def settled():
    import characterise
    characterise.settled()


def divider():
    import div
    div.range_ratio()


def quadrature():
    import quadrature as bench
    errors = []
    for band, vt in SUPPLY_STARTS:
        label, error, _, _ = bench.one_start("supply", band, vt)
        figure(f"error_deg_{label}", error)
        errors.append(error)
    figure("error_deg", measure.worst_magnitude(errors))


def pump():
    import pump as bench
    bench.main()


def misc():
    import misc as bench
    figures = bench.buffer_bench()
    figures.update(bench.vtune_bench())
    for name, value in figures.items():
        figure(name, value)


BENCHES = {"pump": pump, "oscillator": oscillator, "settled": settled, "divider": divider, "quadrature": quadrature, "misc": misc}

# Figures each bench must print for its rows
EXPECTED = {
    "pump": {"static_phase_error_ps"},
    "oscillator": {"f_low_ghz", "f_high_ghz", "band_overlap", "tank_amplitude_min_v", "tank_amplitude_max_v",
                   "swing_ratio_min", "swing_ratio_max", "antiphase_gain_ratio", "loop_bandwidth_min_mhz",
                   "loop_bandwidth_max_mhz", "phase_margin_min_deg"},
    "settled": {"tank_amplitude_min_v", "tank_amplitude_max_v", "swing_ratio_min", "swing_ratio_max",
                "loop_bandwidth_min_mhz", "loop_bandwidth_max_mhz", "phase_margin_min_deg"},
    "divider": {"divider_range_ratio"},
    "quadrature": {"error_deg"},
    "misc": {"trip_lo_v", "trip_mid_v", "trip_hi_v", "buf_diff_pp_mv"},
}


def bench_main(name):
    try:
        BENCHES[name]()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        print(f"job_cpu_minutes = {(usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60:.4g}",
              flush=True)
    return 0


# Driver

def run_job(name, bench, lock):
    folder = OUT / name / bench
    header, netlist = write_corner(name, OUT / name)
    folder.mkdir(parents=True, exist_ok=True)
    log = folder / "command.log"
    start = time.time()
    with lock:
        print(f"start {name} {bench}", flush=True)
    with open(log, "w") as handle:
        proc = subprocess.run([sys.executable, str(Path(__file__).resolve()), "bench", bench], cwd=ROOT,
                              env=environment(name, folder, header, netlist), stdout=handle,
                              stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    try:
        figures = parse_figures(text)
        garbled = None
    except measure.MeasurementError as error:
        figures, garbled = {}, str(error)
    failed = proc.returncode != 0 or garbled is not None
    minutes = figures.get("job_cpu_minutes", float("nan"))
    with lock:
        state = "failed" if failed else "done"
        print(f"{state} {name} {bench}: {time.time() - start:.0f} s, {minutes:.1f} CPU minutes", flush=True)
    reason = garbled or (text.strip().splitlines()[-1] if failed and text.strip() else "")
    return dict(name=name, bench=bench, figures=figures, failed=failed, reason=reason, minutes=minutes)


def commit():
    proc = subprocess.run(["git", "rev-parse", "--short", "HEAD"], cwd=ROOT, capture_output=True, text=True)
    dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no"], cwd=ROOT,
                           capture_output=True, text=True).stdout.strip()
    return proc.stdout.strip() + (" with local changes" if dirty else "")


def report(results, rows):
    parts = [f"Crossings on {commit()}", ""]
    for name in CROSSINGS:
        crossing = CROSSINGS[name]
        done = [result for result in results if result["name"] == name]
        if not done:
            continue
        parts.append(f"## {name}: {crossing['process']}, {crossing['vdd']} V, {crossing['temp']} C, "
                     f"res and cap {crossing['res']}, coil_q {crossing['coil_q']}\n")
        for result in sorted(done, key=lambda item: FULL.index(item["bench"])):
            lines = table_rows(result["bench"], result["figures"], rows)
            parts.append(markdown(result["bench"], lines))
            if result["failed"]:
                parts.append(f"The run stopped: {result['reason']}\n")
    parts.append("| Crossing | Bench | CPU minutes |\n|---|---|---|")
    parts += [f"| {result['name']} | {result['bench']} | {result['minutes']:.1f} |" for result in results]
    total = sum(result["minutes"] for result in results if math.isfinite(result["minutes"]))
    parts.append(f"\nTotal {total:.1f} CPU minutes.\n")
    return "\n".join(parts)


def driver(names, benches, jobs):
    rows = load_rows()
    lock = threading.Lock()
    work = [(name, bench) for name in names for bench in CROSSINGS[name]["benches"]
            if not benches or bench in benches]

    # Start the long oscillator jobs first so the two workers finish together
    work.sort(key=lambda item: (item[1] != "oscillator", item[1] != "settled", item[1] != "quadrature"))
    print(f"{len(work)} jobs on {jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run_job(*item, lock), work))
    text = report(results, rows)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "crossings.md").write_text(text)
    print(text)
    unmet = [line for line in text.splitlines() if line.endswith("| missed |") or line.endswith("| stopped |")]
    print(f"crossings: {len(unmet)} rows not met, report in {OUT / 'crossings.md'}", flush=True)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="bench runs at the crossing corners")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--crossing", action="append", choices=list(CROSSINGS))
    run.add_argument("--bench", action="append", choices=list(BENCHES))
    bench = commands.add_parser("bench")
    bench.add_argument("name", choices=list(BENCHES))
    args = parser.parse_args(argv)
    if args.command == "bench":
        return bench_main(args.name)
    return driver(args.crossing or list(CROSSINGS), args.bench, args.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

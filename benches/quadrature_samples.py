#!/usr/bin/env python3
"""Quadrature starts under mismatch"""

import argparse
import math
import resource
import subprocess
import sys
import threading
import time
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import crossings
import measure
import quadrature
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "quadrature_samples"
SAMPLES = range(1, 17)
LIMIT_DEG = 3.0

# The samples in CI run quadrature.SAMPLE_RUNS at typical alone; these add the rest of the starts
EXTRA_RUNS = [("supply", 0, 0.3), ("supply", 15, 0.85), ("minus90", 8, 0.575)]
RUNS = {
    "typ": EXTRA_RUNS,
    "slow": quadrature.SAMPLE_RUNS + EXTRA_RUNS,
    "fast": quadrature.SAMPLE_RUNS + EXTRA_RUNS,
}


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


# One sample in its own process, with the corner's environment

def sample_main(corner):
    errors = []
    try:
        for name, band, vt in RUNS[corner]:
            _, error, _, _ = quadrature.one_start(name, band, vt)
            errors.append(error)
        figure("error_deg", measure.worst_magnitude(errors))
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr, flush=True)
        return 1
    finally:
        usage = resource.getrusage(resource.RUSAGE_CHILDREN)
        own = resource.getrusage(resource.RUSAGE_SELF)
        figure("job_cpu_minutes", (usage.ru_utime + usage.ru_stime + own.ru_utime + own.ru_stime) / 60)
    return 0


def run_job(corner, seed, lock):
    folder = OUT / corner / f"sample_{seed}"
    values = spice.CORNERS[corner]
    header, netlist = crossings.write_corner(corner, folder, values, seed)
    log = folder / "command.log"
    start = time.time()
    with lock:
        print(f"start {corner} sample {seed}", flush=True)
    with open(log, "w") as handle:
        proc = subprocess.run([sys.executable, str(Path(__file__).resolve()), "sample", corner], cwd=ROOT,
                              env=crossings.environment(corner, folder, header, netlist, values, seed),
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    try:
        figures = crossings.parse_figures(text)
        garbled = None
    except measure.MeasurementError as error:
        figures, garbled = {}, str(error)
    failed = proc.returncode != 0 or garbled is not None or "error_deg" not in figures
    minutes = figures.get("job_cpu_minutes", float("nan"))
    with lock:
        state = "failed" if failed else f"error {figures['error_deg']:.2f} deg"
        print(f"done {corner} sample {seed}: {state}, {time.time() - start:.0f} s, {minutes:.1f} CPU minutes",
              flush=True)
    reason = garbled or (text.strip().splitlines()[-1] if failed and text.strip() else "")
    return dict(corner=corner, seed=seed, figures=figures, failed=failed, reason=reason, minutes=minutes)


# Table

def start_rows(result):
    """(start, error, spacings, duty cycles, CPU s, worst spacing) for each start of one sample."""
    figures = result["figures"]
    rows = []
    for name, band, vt in RUNS[result["corner"]]:
        label = quadrature.label_of(name, band, vt)
        error = figures.get(f"error_deg_{label}")
        angles = [figures.get(f"spacing_{phase}_deg_{label}") for phase in quadrature.SPACINGS]
        duty = [figures.get(f"duty_{pair}_pct_{label}") for pair in ("clk0", "clk90")]
        seconds = figures.get(f"cpu_seconds_{label}")
        worst = None
        if None not in angles:
            departures = [measure.quadrature_error_deg(angle) for angle in angles]
            worst = quadrature.SPACINGS[departures.index(max(departures))]
        rows.append((label, error, angles, duty, seconds, worst))
    return rows


def shown(value, form):
    return "-" if value is None else format(value, form)


def report(results):
    lines = [f"Quadrature starts under mismatch on {crossings.commit()}", "",
             "| Corner | Sample | Start | Error (deg) | Worst spacing | Spacings 0, 90, 180, 270 (deg) "
             "| Duty clk0, clk90 (%) | CPU s | Result |",
             "|---|---|---|---|---|---|---|---|---|"]
    worst = {}
    for result in results:
        for label, error, angles, duty, seconds, spacing in start_rows(result):
            if error is None:
                verdict = "stopped"
            else:
                verdict = "met" if error <= LIMIT_DEG else "missed"
                corner = result["corner"]
                if corner not in worst or error > worst[corner][0]:
                    worst[corner] = (error, result["seed"], label, spacing)
            lines.append(f"| {result['corner']} | {result['seed']} | {label} | {shown(error, '.2f')} "
                         f"| {shown(spacing, 's')} | {', '.join(shown(a, '.2f') for a in angles)} "
                         f"| {', '.join(shown(d, '.2f') for d in duty)} | {shown(seconds, '.0f')} | {verdict} |")
        if result["failed"]:
            lines.append(f"| {result['corner']} | {result['seed']} | | | | | | | run failed ({result['reason']}) |")
    lines += ["", "| Corner | Worst error (deg) | Sample | Start | Spacing | Starts over 3 deg | Failed samples |",
              "|---|---|---|---|---|---|---|"]
    for corner in RUNS:
        done = [result for result in results if result["corner"] == corner]
        if not done:
            continue
        over = sum(1 for result in done for row in start_rows(result) if row[1] is not None and row[1] > LIMIT_DEG)
        failed = sum(1 for result in done if result["failed"])
        if corner in worst:
            error, seed, label, spacing = worst[corner]
            lines.append(f"| {corner} | {error:.2f} | {seed} | {label} | {shown(spacing, 's')} | {over} | {failed} |")
        else:
            lines.append(f"| {corner} | - | | | | {over} | {failed} |")
    total = sum(result["minutes"] for result in results if math.isfinite(result["minutes"]))
    lines.append(f"\nTotal {total:.1f} CPU minutes.\n")
    return "\n".join(lines)


def driver(corners, seeds, jobs):
    lock = threading.Lock()
    work = [(corner, seed) for corner in corners for seed in seeds]
    print(f"{len(work)} samples on {jobs} workers", flush=True)
    with ThreadPoolExecutor(max_workers=jobs) as pool:
        results = list(pool.map(lambda item: run_job(*item, lock), work))
    text = report(results)
    OUT.mkdir(parents=True, exist_ok=True)
    (OUT / "quadrature_samples.md").write_text(text)
    print(text)
    missed = sum(1 for result in results if result["failed"] or result["figures"]["error_deg"] > LIMIT_DEG)
    print(f"quadrature samples: {missed} of {len(results)} samples failed or over {LIMIT_DEG:g} deg, "
          f"report in {OUT / 'quadrature_samples.md'}", flush=True)
    return 0


def main(argv):
    parser = argparse.ArgumentParser(description="quadrature starts under mismatch at typ, slow and fast")
    commands = parser.add_subparsers(dest="command", required=True)
    run = commands.add_parser("run")
    run.add_argument("--jobs", type=int, default=2)
    run.add_argument("--corner", action="append", choices=list(RUNS))
    run.add_argument("--sample", action="append", type=int, choices=list(SAMPLES))
    sample = commands.add_parser("sample")
    sample.add_argument("corner", choices=list(RUNS))
    args = parser.parse_args(argv)
    if args.command == "sample":
        return sample_main(args.corner)
    return driver(args.corner or list(RUNS), args.sample or list(SAMPLES), args.jobs)


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

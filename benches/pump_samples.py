#!/usr/bin/env python3
"""Pump testbench over many mismatch samples"""

import argparse
import resource
import subprocess
import sys
import threading
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import numpy as np

import crossings
import measure
import spice

ROOT = spice.ROOT
OUT = ROOT / "build" / "pump_samples"
LIMIT_PS = 30
COLUMNS = ("spe_ps_0p3", "spe_ps_0p575", "spe_ps_0p85", "static_phase_error_ps", "pulse_width_ps", "unclean_samples")
VTUNE_COLUMNS = COLUMNS[:3]


def run(corner, seed, lock):
    folder = OUT / corner / f"sample_{seed}"
    values = spice.CORNERS[corner]
    header, netlist = crossings.write_corner(corner, folder, values, seed)
    env = crossings.environment(corner, folder, header, netlist, values, seed)
    log = folder / "command.log"
    with open(log, "w") as handle:
        proc = subprocess.run([sys.executable, str(ROOT / "benches" / "pump.py")], cwd=ROOT, env=env,
                              stdout=handle, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    try:
        figures = crossings.parse_figures(text)
        missing = [name for name in COLUMNS if name not in figures]
        reason = f"no {', '.join(missing)}" if missing else ""
    except measure.MeasurementError as error:
        figures, reason = {}, str(error)
    if proc.returncode != 0:
        reason = text.strip().splitlines()[-1] if text.strip() else f"exit {proc.returncode}"
    with lock:
        state = f"failed: {reason}" if reason else f"{figures['static_phase_error_ps']:.1f} ps"
        print(f"{corner} sample {seed}: {state}", flush=True)
    return dict(corner=corner, seed=seed, figures=figures, reason=reason)


def spread(rows):
    """Largest standard deviation over the samples of the static phase error at one vtune point."""
    if len(rows) < 2:
        raise measure.MeasurementError(f"a spread needs at least 2 samples, got {len(rows)}")
    deviations = []
    for name in VTUNE_COLUMNS:
        if any(name not in row for row in rows):
            raise measure.MeasurementError(f"a sample has no {name}")
        values = measure._array([row[name] for row in rows], name)
        deviations.append(float(np.std(values, ddof=1)))
    return max(deviations)


def table(results):
    lines = ["| Corner | Sample | " + " | ".join(f"`{name}`" for name in COLUMNS) + " |",
             "|---|---|" + "---|" * len(COLUMNS)]
    for result in results:
        if result["reason"]:
            cells = ["failed: " + result["reason"]] + [""] * (len(COLUMNS) - 1)
        else:
            cells = [f"{result['figures'][name]:.4g}" for name in COLUMNS]
        lines.append(f"| {result['corner']} | {result['seed']} | " + " | ".join(cells) + " |")
    return "\n".join(lines) + "\n"


def main(argv):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corners", nargs="+", default=["typ", "slow"], choices=sorted(spice.CORNERS))
    parser.add_argument("--samples", type=int, default=30)
    parser.add_argument("--jobs", type=int, default=2)
    args = parser.parse_args(argv)

    # run every sample of every corner, each in its own folder
    lock = threading.Lock()
    jobs = [(corner, seed) for corner in args.corners for seed in range(1, args.samples + 1)]
    print(f"running the pump bench on {len(jobs)} samples, {args.jobs} at a time", flush=True)
    with ThreadPoolExecutor(max_workers=args.jobs) as pool:
        results = list(pool.map(lambda job: run(*job, lock), jobs))

    # write the table and sum up each corner
    OUT.mkdir(parents=True, exist_ok=True)
    summary = []
    for corner in args.corners:
        rows = [result for result in results if result["corner"] == corner and not result["reason"]]
        errors = [result["figures"]["static_phase_error_ps"] for result in rows]
        failed = sum(1 for result in results if result["corner"] == corner and result["reason"])
        if errors:
            over = sum(1 for value in errors if value > LIMIT_PS)
            sigma = f"sigma {spread([result['figures'] for result in rows]):.1f} ps, " if len(rows) > 1 else ""
            summary.append(f"{corner}: worst {max(errors):.1f} ps, mean {sum(errors) / len(errors):.1f} ps, "
                           f"{sigma}{over} of {len(errors)} over {LIMIT_PS} ps, {failed} failed")
        else:
            summary.append(f"{corner}: every sample failed")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    minutes = (usage.ru_utime + usage.ru_stime) / 60
    summary.append(f"CPU minutes: {minutes:.2f}")
    text = "# Pump bench mismatch samples\n\n" + table(results) + "\n" + "\n\n".join(summary) + "\n"
    (OUT / "table.md").write_text(text)
    for line in summary:
        print(line, flush=True)
    print(f"table in {OUT / 'table.md'}", flush=True)
    return 1 if any(result["reason"] for result in results) else 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

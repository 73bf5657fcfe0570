#!/usr/bin/env python3
"""Datasheet plots from the typical corner's runs"""

import re
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

ROOT = spice.ROOT
BAND_LINE = re.compile(r"^band\s+(\d+)\s+vtune\s+([0-9.]+)\s+V:\s+([0-9.]+)\s+GHz")


def tuning_plot(log, out):
    """Tuning curves from the printed tuning sweep of the blocks bench."""
    curves = {}
    for line in Path(log).read_text().splitlines():
        match = BAND_LINE.match(line)
        if match:
            band, vt, f = int(match.group(1)), float(match.group(2)), float(match.group(3))
            curves.setdefault(band, []).append((vt, f))
    if len(curves) != 16:
        raise measure.MeasurementError(f"{log}: {len(curves)} bands in the tuning sweep, expected 16")
    fig, axis = plt.subplots(figsize=(6, 4), dpi=100)
    for band, points in sorted(curves.items()):
        points.sort()
        axis.plot([p[0] for p in points], [p[1] for p in points], marker="o", markersize=3,
                  label=str(band) if band % 5 == 0 or band == 15 else None)
    axis.axhspan(6.24, 6.56, color="0.9", zorder=0)
    axis.set_xlabel("vtune (V)")
    axis.set_ylabel("frequency (GHz)")
    axis.set_title("Oscillator tuning, blocks bench, typical corner, extracted bank_ring", fontsize=9)
    axis.legend(title="band", fontsize=8)
    axis.grid(alpha=0.3)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}")


def lock_plot(settle, out, vdd=1.2):
    """Tuning voltage and detector error of the settling run."""
    data = spice.read_wrdata(settle, ["ref", "fb", "vtune", "up", "dn"])
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")
    offsets = measure.edge_offsets_ps(ref_edges, measure.crossings(t, data["fb"], vdd / 2, "rise"))
    fig, (top, bottom) = plt.subplots(2, 1, figsize=(6, 4.5), dpi=100, sharex=True)
    top.plot(t * 1e6, data["vtune"], linewidth=0.8)
    top.set_ylabel("vtune (V)")
    top.set_title("Loop bench settling run from a 500 ps phase error, typical corner", fontsize=9)
    bottom.plot(ref_edges[:len(offsets)] * 1e6, offsets, marker=".", markersize=2, linewidth=0.8)
    bottom.axhspan(-50, 50, color="0.9", zorder=0)
    bottom.set_ylabel("feedback - reference (ps)")
    bottom.set_xlabel("time (us)")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    fig.text(0.01, 0.01, "detector, pump and filter: schematic; oscillator and divider: fitted behavioural",
             fontsize=7)
    fig.tight_layout(rect=(0, 0.03, 1, 1))
    fig.savefig(out)
    print(f"wrote {out}")


if __name__ == "__main__":
    if len(sys.argv) != 3:
        sys.exit("usage: plots.py BLOCKS_LOG SETTLE_WAVES")
    tuning_plot(sys.argv[1], ROOT / "doc" / "tuning_typ.png")
    lock_plot(sys.argv[2], ROOT / "doc" / "lock_typ.png")

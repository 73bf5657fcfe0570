#!/usr/bin/env python3
"""Phase noise plot from a blocks run"""

import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np

ROOT = Path(__file__).resolve().parent.parent
LABELS = {"free_running": "oscillator, free running", "oscillator": "oscillator, in the loop",
          "reference": "reference", "divider": "divider", "pump": "pump", "r1": "filter R1", "r3": "filter R3",
          "total": "total"}


def read_table(path):
    lines = [line for line in Path(path).read_text().splitlines() if line and not line.startswith("#")]
    names = lines[0].split()
    if names[0] != "offset_hz" or "total" not in names:
        raise SystemExit(f"{path}: no phase noise table")
    values = np.array([[float(word) for word in line.split()] for line in lines[1:]])
    if values.ndim != 2 or values.shape[1] != len(names) or values.shape[0] < 2:
        raise SystemExit(f"{path}: the table has the wrong shape")
    return {name: values[:, index] for index, name in enumerate(names)}


def find_table(run, corner="typ"):
    found = sorted((Path(run) / "spec" / "blocks" / corner).glob("**/jitter/phase_noise.txt"))
    if len(found) != 1:
        raise SystemExit(f"{run}: expected one phase noise table of the blocks bench at {corner}, found {len(found)}")
    return found[0]


def main(run, out=ROOT / "doc" / "phase_noise.png"):
    path = find_table(run)
    print(f"reading {path}", flush=True)
    table = read_table(path)
    fig, axis = plt.subplots(figsize=(6, 4), dpi=90)
    for name, values in table.items():
        if name == "offset_hz":
            continue
        style = dict(color="black", linewidth=2) if name == "total" else dict(linewidth=1)
        if name == "free_running":
            style = dict(color="0.6", linestyle="--", linewidth=1)
        axis.semilogx(table["offset_hz"], values, label=LABELS.get(name, name), **style)
    axis.set_xlim(table["offset_hz"][0], table["offset_hz"][-1])
    axis.set_ylim(-170, -70)
    axis.set_xlabel("offset from 6.4 GHz (Hz)")
    axis.set_ylabel("L(f) (dBc/Hz)")
    axis.set_title(f"Phase noise by source, model estimate\nblocks bench, typical corner, run {Path(run).name}",
                   fontsize=10)
    axis.grid(alpha=0.3, which="both")
    axis.legend(fontsize=7, ncol=2)
    fig.tight_layout()
    fig.savefig(out)
    print(f"wrote {out}", flush=True)


if __name__ == "__main__":
    if len(sys.argv) != 2:
        sys.exit("usage: phase_noise_plot.py RUN_FOLDER")
    main(sys.argv[1])

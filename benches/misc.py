#!/usr/bin/env python3
"""Output buffer, tuning window and bias benches"""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

PERIOD = 1 / 6.4e9

# Buffer sweep corners, the sign-off three and ss at 1.14 V and -40 C
BUFFER_CORNERS = dict(spice.CORNERS, ss_cold=dict(process="ss", res="wcs", cap="wcs", hbt="wcs", vdd=1.14,
                                                   temp=-40, coil_q=10))
BUFFER_FIGURES = ["buf_pole_ghz", "buf_tail_headroom_mv", "buf_pair_headroom_mv", "buf_diff_pp_mv",
                  "buf_current_ma", "buf_cin_p_ff"]


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "work" / "misc"
    return Path(base) / name


def delay_ps(time, start, end, start_level, end_level):
    lag = measure.phase_lag_deg(time, start, end, start_level, end_level)
    return 1e12 * PERIOD * lag / 360


def run_deck(name):
    body = (spice.ROOT / "benches" / f"{name}.cir").read_text()
    folder = work_dir(name)
    print(f"running {name} in {folder}", flush=True)
    figures = spice.run(folder, name, spice.deck_text(name, body))
    return folder, figures


def buffer_bench():
    folder, figures = run_deck("misc_buffer")
    names = ["v(inp)", "v(inn)", "v(outp)", "v(outn)"]
    wave = spice.read_wrdata(folder / "out.txt", names)
    time = wave["time"]

    # use the last eight cycles, after the coupling caps settle
    window = time > time[-1] - 8 * PERIOD
    time = time[window]
    inp, inn, outp, outn = (wave[name][window] for name in names)

    swing_p = measure.amplitude(time, outp)
    swing_n = measure.amplitude(time, outn)
    figures["buf_swing_mv"] = 1000 * min(swing_p, swing_n)
    figures["buf_diff_pp_mv"] = 2000 * measure.amplitude(time, outp - outn)
    figures["buf_delay_ps"] = delay_ps(time, inp - inn, outp - outn, 0, 0)

    # skew compares each side at its own mean level
    delay_p = delay_ps(time, inp, outp, inp.mean(), outp.mean())
    delay_n = delay_ps(time, inn, outn, inn.mean(), outn.mean())
    figures["buf_skew_ps"] = delay_p - delay_n
    return figures


def buffer_corners():
    """The buffer deck at every corner of BUFFER_CORNERS, each figure suffixed with its corner."""
    base = work_dir("buffer_corners")
    cells = [path for path in sorted((spice.ROOT / "build" / "xschem").glob("*.spice")) if path.stem != "bank_ring"]
    saved = {key: os.environ.get(key) for key in ("SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_DIR")}
    figures = {}
    try:
        for corner, settings in BUFFER_CORNERS.items():
            # write the corner's header and a schematic cell list into its own folder
            folder = base / corner
            folder.mkdir(parents=True, exist_ok=True)
            header = folder / "header.spice"
            header.write_text(spice.header_text(corner, settings))
            netlist = folder / "cells.spice"
            netlist.write_text("".join(f'.include "{path}"\n' for path in cells))
            os.environ.update(SIGNOFF_HEADER=str(header), SIGNOFF_NETLIST=str(netlist), SIGNOFF_DIR=str(folder))

            print(f"buffer at {corner}", flush=True)
            result = buffer_bench()
            for name in BUFFER_FIGURES:
                figures[f"{name}_{corner}"] = result[name]
    finally:
        for key, value in saved.items():
            if value is None:
                os.environ.pop(key, None)
            else:
                os.environ[key] = value
    return figures


def vtune_bench():
    folder, figures = run_deck("misc_vtune")
    names = ["v(vtune)", "v(vtsrc)", "v(vt_lo)", "v(vt_mid)", "v(vt_hi)"]
    wave = spice.read_wrdata(folder / "out.txt", names)
    time, vtune, source = wave["time"], wave["v(vtune)"], wave["v(vtsrc)"]
    half = float(spice.corner_value("vdd")) / 2

    # ramp windows of the source, in seconds
    ramps = {"lo": (100e-9, 400e-9, "v(vt_lo)", "fall"),
             "mid": (420e-9, 720e-9, "v(vt_mid)", "rise"),
             "hi": (740e-9, 1040e-9, "v(vt_hi)", "rise")}
    kick = 0.0
    for name, (begin, end, output, edge) in ramps.items():
        inside = (time > begin) & (time <= end)
        edges = measure.crossings(time[inside], wave[output][inside], half, edge)
        if edges.size == 0:
            raise spice.SimulationError(f"{output} never switched while vtune passed ref_{name}")

        # take the source voltage, because vtune itself still carries the kick at the edge
        figures[f"trip_{name}_v"] = float(np.interp(edges[-1], time, source))
        settled = (time > begin + 20e-9) & (time <= end)
        kick = max(kick, float(np.abs(vtune[settled] - source[settled]).max()))
    figures["kick_mv"] = 1000 * kick
    return figures


def bias_bench():
    return run_deck("misc_bias")[1]


def main():
    failed = False
    benches = (buffer_corners,) if sys.argv[1:] == ["buffer"] else (buffer_bench, vtune_bench, bias_bench)
    for bench in benches:
        try:
            figures = bench()
        except (spice.SimulationError, measure.MeasurementError) as error:
            print(f"{bench.__name__} failed: {error}", file=sys.stderr)
            failed = True
            continue
        for name, value in figures.items():
            print(f"{name} = {value:.6g}", flush=True)
    return 1 if failed else 0


if __name__ == "__main__":
    sys.exit(main())

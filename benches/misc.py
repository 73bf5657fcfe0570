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
    for bench in (buffer_bench, vtune_bench, bias_bench):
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

#!/usr/bin/env python3
"""Divider chain and TSPC testbenches"""

import os
import re
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import spice
import vco

ROOT = spice.ROOT
CORNER = os.environ.get("SIGNOFF_CORNER", "typ")
WORK = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "div").resolve() / CORNER
N = 32
STAGES = ("cml_div2", "cml_div2_half", "cml2cmos", "tspc_div8")


def metered_divider(folder):
    """Copy of the divider netlist with a supply port per stage, so each stage's current can be read."""
    text = (ROOT / "netlists" / "divider.spice").read_text()
    stages = []
    lines = []
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("x") and words[-1] in STAGES:
            words[-3] = f"vdd_{words[0]}"
            stages.append(words[0])
            line = " ".join(words)
        lines.append(line)
    text = "\n".join(lines) + "\n"
    text = re.sub(r"^(\.subckt divider .*)$", lambda m: m.group(1) + " " + " ".join(f"vdd_{s}" for s in stages),
                  text, count=1, flags=re.M)
    path = Path(folder) / "divider_metered.spice"
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text(text)
    return path


def chain(name, fin, amp):
    folder = WORK / name
    netlist = metered_divider(folder)
    body = (ROOT / "benches" / "div_chain.cir").read_text()
    body = f'.include "{netlist}"\n' + body
    params = dict(fin=fin, amp=amp, rsource=50, tstop=2e-9 + 4 * N / fin)
    start = time.time()
    figures = spice.run(folder, name, spice.deck_text(f"divider chain at {fin / 1e9:g} GHz", body, params))
    print(f"# {name}: {time.time() - start:.0f} s", flush=True)
    cycles = [figures.get("cycles_a", 0), figures.get("cycles_b", 0)]
    vdd = float(spice.corner_value("vdd"))
    swing = figures.get("fb_high_v", 0) > 0.9 * vdd and figures.get("fb_low_v", vdd) < 0.1 * vdd
    figures["ok"] = int(swing and all(abs(c - N) < 0.1 for c in cycles))
    return figures


def tspc_div2():
    folder = WORK / "tspc2"
    body = (ROOT / "benches" / "div_tspc2.cir").read_text()
    start = time.time()
    figures = spice.run(folder, "tspc2", spice.deck_text("tspc_div2 at 200 MHz", body))
    print(f"# tspc2: {time.time() - start:.0f} s", flush=True)
    vdd = float(spice.corner_value("vdd"))
    swing = figures.get("out_high_v", 0) > 0.9 * vdd and figures.get("out_low_v", vdd) < 0.1 * vdd
    figures["ok"] = int(swing and abs(figures.get("f_div2_mhz", 0) - 100) < 0.1)
    return figures


def works(name, fin, amp):
    """True when the chain divides the input by 32 with full CMOS swing."""
    try:
        return bool(chain(name, fin, amp)["ok"])
    except spice.SimulationError as error:
        # A stalled divider leaves the edge measurements empty, which ngspice reports as errors.
        # Any other error means the run itself failed.
        text = str(error).lower()
        stalled = any(sign in text for sign in ("no such vector", "no such variable", "not available", "meas"))
        if not stalled or "fatal" in text or "could not find" in text:
            raise
        print(f"# {name} did not divide: {str(error).splitlines()[0]}", flush=True)
        return False


def search_ratio(limit, divides, runs=5, step=1.05):
    """Highest working input over the limit, from at most runs trials in steps of step.

    The search steps up from the limit while the chain divides, or down until it does. When no
    trial divides, the ratio is an upper bound one step below the lowest failing input.
    """
    fin, best, lowest_failed = limit, None, None
    for run in range(runs):
        ok = divides(run, fin)
        print(f"chain at {fin / 1e9:.3f} GHz: {'divides' if ok else 'fails'}", flush=True)
        if ok:
            best = fin
            if lowest_failed is not None:
                break
            fin *= step
        elif best is not None:
            break
        else:
            lowest_failed = fin
            fin /= step
    if best is None:
        print(f"no working input down to {lowest_failed / 1e9:.3f} GHz; the ratio is an upper bound", flush=True)
        return lowest_failed / step / limit
    return best / limit


def range_ratio(runs=5, step=1.05):
    """Highest working input over 1.15 times the oscillator's highest frequency."""
    vdd = float(spice.corner_value("vdd"))
    print("oscillator's highest frequency: band 15 with vtune at vdd", flush=True)
    data = vco.transient("div_top_b15", 15, vdd, 10e-9)
    top = vco.frequency(data, 6e-9, 10e-9)
    amp = min(vco.tank_amplitudes(data, 6e-9, 10e-9))
    limit = 1.15 * top
    print(f"highest oscillator frequency {top / 1e9:.3f} GHz, tank amplitude {amp:.3f} V, "
          f"divider must reach {limit / 1e9:.3f} GHz", flush=True)

    ratio = search_ratio(limit, lambda run, fin: works(f"range_{run}", fin, amp), runs, step)
    print(f"divider_range_ratio = {ratio:.4g}", flush=True)
    return ratio


def main():
    # nominal drive: division, load and currents
    print(f"# chain at 6.4 GHz, 0.35 V per side, corner {CORNER}", flush=True)
    nominal = chain("chain", 6.4e9, 0.35)
    print(f"div_ok = {nominal['ok']}")
    cycles = (nominal["cycles_a"] + nominal["cycles_b"]) / 2
    print(f"f_fb_mhz = {6.4e3 / cycles:.3f}")
    for stage in ("d1", "twin", "d2", "cc", "d8"):
        print(f"i_{stage}_ma = {nominal[f'i_{stage}_ma']:.3f}")
    caps = [nominal[f"tank{k}_cap_ff"] for k in range(4)]
    for k, cap in enumerate(caps):
        print(f"tank{k}_cap_ff = {cap:.3f}")
    print(f"div_cap_ff_min = {min(caps):.3f}")
    print(f"div_cap_ff_max = {max(caps):.3f}")

    # frequency range at the least amplitude
    results = {}
    for label, fin in (("fmin", 4.9e9), ("fnom", 6.4e9), ("fmax", 8.2e9)):
        print(f"# chain at {fin / 1e9:g} GHz, 0.25 V per side", flush=True)
        try:
            results[label] = chain(f"chain_{label}", fin, 0.25)["ok"]
        except spice.SimulationError as error:
            # A stalled divider leaves the edge measurements empty, which ngspice reports as errors
            print(f"# chain_{label} did not divide: {str(error).splitlines()[0]}", flush=True)
            results[label] = 0
    print(f"div_fmin_ok = {results['fmin']}")
    print(f"div_fnom_ok = {results['fnom']}")
    print(f"div_fmax_ok = {results['fmax']}")

    # reference halving
    print("# tspc_div2 at 200 MHz", flush=True)
    half = tspc_div2()
    print(f"div2_ok = {half['ok']}")
    print(f"f_div2_mhz = {half['f_div2_mhz']:.3f}")
    print(f"i_div2_ua = {half['i_div2_ua']:.2f}")


def range_bench():
    """The divider bench: the chain's range over the oscillator's top at this corner."""
    import resource
    range_ratio()
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"cpu_minutes = {(usage.ru_utime + usage.ru_stime) / 60:.6g}", flush=True)


if __name__ == "__main__":
    if sys.argv[1:] == ["range"]:
        try:
            range_bench()
        except spice.SimulationError as error:
            print(f"failed: {error}", file=sys.stderr)
            sys.exit(1)
    else:
        main()

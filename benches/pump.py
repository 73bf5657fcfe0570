#!/usr/bin/env python3
"""Detector and pump testbench"""

import os
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

ROOT = spice.ROOT
WORK = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "work" / "pump")) / "pump"
VTUNE = {"0p3": 0.3, "0p575": 0.575, "0p85": 0.85}
EARLY, LATE = -20e-12, 20e-12
PERIOD = 5e-9
IDLE = 5e-6
SETTLED = 0.1

DC_BODY = """
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
irefup vdd biasup 50u
irefdn vdd biasdn 50u
xup high 0 0 high outup biasup vdd 0 cp
xdn 0 high high 0 outdn biasdn vdd 0 cp
vout out 0 0.575
vmeterup outup out 0
vmeterdn out outdn 0
.control
set num_threads=1
dc vout 0.3 0.85 0.275
wrdata dc.txt i(vmeterup) i(vmeterdn)
.endc
"""

TRAN_SIGNALS = ["i(vhold1)", "i(vhold2)", "i(vhold3)", "v(vtune1)", "v(vtune2)", "v(vtune3)",
                "v(ref2)", "v(fb2)", "v(up2)", "v(xpfd2.dn_state)", "v(xpfd2.up_state)", "v(xpfd2.rst_b)", "v(smp1)", "v(smp2)", "v(smp3)",
                "v(xpfd2.ref_late)"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def first_edge(t, v, level, edge, start):
    edges = measure.crossings(t, v, level, edge)
    edges = edges[edges > start]
    if edges.size == 0:
        raise measure.MeasurementError(f"no {edge} edge after {start:g} s")
    return edges[0]


def pump_currents():
    folder = WORK / "dc"
    spice.run(folder, "dc", spice.deck_text("pump currents", DC_BODY))
    sweep = spice.read_wrdata(folder / "dc.txt", ["up", "dn"])
    if len(sweep["time"]) != len(VTUNE):
        raise measure.MeasurementError(f"dc sweep gave {len(sweep['time'])} points, expected {len(VTUNE)}")
    return {key: (sweep["up"][index] * 1e6, sweep["dn"][index] * 1e6) for index, key in enumerate(VTUNE)}


def transient():
    folder = WORK / "tran"
    body = (ROOT / "benches" / "pump.cir").read_text()
    params = {"vt1": 0.3, "vt2": 0.575, "vt3": 0.85, "early": EARLY, "late": LATE, "locked": 0}
    spice.run(folder, "tran", spice.deck_text("detector, pump and filter", body, params=params))
    return spice.read_wrdata(folder / "out.txt", TRAN_SIGNALS)


def main():
    print("running pump currents at vtune 0.3, 0.575 and 0.85 V", flush=True)
    currents = pump_currents()
    for key, (up, dn) in currents.items():
        figure(f"pump_up_ua_{key}", up)
        figure(f"pump_dn_ua_{key}", dn)
        figure(f"pump_mismatch_pct_{key}", 200 * (up - dn) / (up + dn))

    print("running detector, pump and filter at three held vtune values", flush=True)
    wave = transient()
    t = wave["time"]

    # interpolate the zero-charge offset between the early and late cycles
    errors = []
    for index, key in enumerate(VTUNE, start=1):
        current = wave[f"i(vhold{index})"]
        if abs(current[0]) > IDLE:
            raise measure.MeasurementError(f"pump not idle at the start at {key} ({current[0]:.3g} A)")
        first = measure.net_charge(t, current, 0, PERIOD)
        early = measure.net_charge(t, current, PERIOD, 2 * PERIOD)
        late = measure.net_charge(t, current, 2 * PERIOD, 3 * PERIOD)
        try:
            offset = measure.zero_charge_offset(first, early, late, EARLY, LATE, SETTLED)
        except measure.MeasurementError as exc:
            raise measure.MeasurementError(f"at {key}: {exc}") from None
        errors.append(offset * 1e12)
        figure(f"charge_fc_early_{key}", early * 1e15)
        figure(f"charge_fc_late_{key}", late * 1e15)
        figure(f"spe_ps_{key}", offset * 1e12)
    figure("static_phase_error_ps", measure.worst_magnitude(errors))

    # read the ripple over the cycle after the filter is released
    ripple = [2e3 * measure.amplitude(t, wave[f"v(vtune{index})"], 3.1 * PERIOD, 4.1 * PERIOD)
              for index in range(1, len(VTUNE) + 1)]
    figure("ripple_mv", max(ripple))

    # time the reset path on the last edge at zero offset
    half = float(spice.corner_value("vdd")) / 2
    start = 3 * PERIOD
    ref = first_edge(t, wave["v(ref2)"], half, "rise", start)
    up_rise = first_edge(t, wave["v(up2)"], half, "rise", start)
    up_state_rise = first_edge(t, wave["v(xpfd2.up_state)"], half, "rise", start)
    dn_rise = first_edge(t, wave["v(xpfd2.dn_state)"], half, "rise", start)
    up_fall = first_edge(t, wave["v(up2)"], half, "fall", start)
    reset = first_edge(t, wave["v(xpfd2.rst_b)"], half, "fall", start)
    figure("reset_delay_ps", (reset - max(up_state_rise, dn_rise)) * 1e12)
    figure("pulse_width_ps", (up_fall - up_rise) * 1e12)
    figure("pulse_end_ps", (up_fall - ref) * 1e12)

    # count lock samples that flag the detector as busy
    flags = 0
    for index in range(1, len(VTUNE) + 1):
        for cycle in (2, 3, 4.1):
            flags += int(np.interp(cycle * PERIOD, t, wave[f"v(smp{index})"]) > half)
    figure("unclean_samples", flags)

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)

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
EDGES = (20e-12, 150e-12)
SOURCE_OHMS = 50

DC_BODY = """
vdd vdd 0 {vdd}
vhigh high 0 {vdd}
irefup vdd biasup 50u
irefdn vdd biasdn 50u
irefidle vdd biasidle 50u
xup high 0 0 high outup biasup vdd 0 cp
xdn 0 high high 0 outdn biasdn vdd 0 cp
xidle 0 high 0 high out biasidle vdd 0 cp
vout out 0 0.575
vmeterup outup out 0
vmeterdn out outdn 0
.control
set num_threads=1
save all @n.xup.xmsrcp.nsg13_lv_pmos[vds] @n.xup.xmsrcp.nsg13_lv_pmos[vdss]
dc vout 0.3 0.85 0.275
wrdata dc.txt i(vmeterup) i(vmeterdn) v(xidle.dump) v(out) @n.xup.xmsrcp.nsg13_lv_pmos[vds] @n.xup.xmsrcp.nsg13_lv_pmos[vdss]
.endc
"""
DC_SIGNALS = ["up", "dn", "dump", "out", "source_vds", "source_vdsat"]

TRAN_SIGNALS = ["i(vhold1)", "i(vhold2)", "i(vhold3)", "v(vtune1)", "v(vtune2)", "v(vtune3)",
                "v(ref2)", "v(fb2)", "v(up2)", "v(xpfd2.dn_state)", "v(xpfd2.up_state)", "v(xpfd2.rst)", "v(smp1)", "v(smp2)", "v(smp3)",
                "v(xpfd2.ref_late)"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def first_edge(t, v, level, edge, start):
    edges = measure.crossings(t, v, level, edge)
    edges = edges[edges > start]
    if edges.size == 0:
        raise measure.MeasurementError(f"no {edge} edge after {start:g} s")
    return edges[0]


def pump_dc():
    """The UP and DN copies and the idle copy swept over the three vtune points."""
    folder = WORK / "dc"
    spice.run(folder, "dc", spice.deck_text("pump currents", DC_BODY))
    sweep = spice.read_wrdata(folder / "dc.txt", DC_SIGNALS)
    if len(sweep["time"]) != len(VTUNE):
        raise measure.MeasurementError(f"dc sweep gave {len(sweep['time'])} points, expected {len(VTUNE)}")
    return sweep


def pump_currents(sweep):
    return {key: (sweep["up"][index] * 1e6, sweep["dn"][index] * 1e6) for index, key in enumerate(VTUNE)}


def dump_offsets(sweep):
    """Dump less the pump node at each vtune with both sides idle into dump, in mV."""
    out = measure._array(sweep.get("out"), "out")
    dump = measure._array(sweep.get("dump"), "dump")
    if out.size != len(VTUNE) or dump.size != len(VTUNE):
        raise measure.MeasurementError(f"offsets need {len(VTUNE)} points, got {out.size} and {dump.size}")
    for (key, vtune), level in zip(VTUNE.items(), out):
        if abs(level - vtune) > 1e-3:
            raise measure.MeasurementError(f"pump node at {level:.4g} V where {key} expects {vtune} V")
    return {key: 1e3 * (dump[index] - out[index]) for index, key in enumerate(VTUNE)}


def source_margin(sweep, key="0p85"):
    """Vds less Vdsat of the UP source with UP on at one vtune point, in mV."""
    if key not in VTUNE:
        raise measure.MeasurementError(f"no vtune point {key}")
    index = list(VTUNE).index(key)
    out = measure._array(sweep.get("out"), "out")
    vds = measure._array(sweep.get("source_vds"), "source Vds")
    vdsat = measure._array(sweep.get("source_vdsat"), "source Vdsat")
    if not out.size == vds.size == vdsat.size == len(VTUNE):
        raise measure.MeasurementError(f"margin needs {len(VTUNE)} points, got {out.size}, {vds.size} and {vdsat.size}")
    if abs(out[index] - VTUNE[key]) > 1e-3:
        raise measure.MeasurementError(f"pump node at {out[index]:.4g} V where {key} expects {VTUNE[key]} V")
    if vdsat[index] <= 0:
        raise measure.MeasurementError(f"UP source Vdsat of {vdsat[index]:.4g} V is not a saturation voltage")
    return 1e3 * (abs(vds[index]) - vdsat[index])


def transient(edge=None, delay=0.0):
    """The three held vtune points; with an edge time the reference skips the bench buffer."""
    folder = WORK / ("tran" if edge is None else f"tran_edge{edge * 1e12:.0f}")
    body = (ROOT / "benches" / "pump.cir").read_text()
    params = {"vt1": 0.3, "vt2": 0.575, "vt3": 0.85, "early": EARLY, "late": LATE, "locked": 0}
    if edge is not None:
        body = direct_reference(body, edge, delay)
    spice.run(folder, "tran", spice.deck_text("detector, pump and filter", body, params=params))
    return spice.read_wrdata(folder / "out.txt", TRAN_SIGNALS)


def direct_reference(body, edge, delay=0.0):
    """The reference source straight into each detector through its own impedance.

    The mid-crossings are held where the bench buffer puts its output edge, so the offsets stay
    inside the early and late cycles that they are interpolated from.
    """
    source = "vref refs 0 pulse(0 {vdd} 1n 50p 50p 2.45n 5n)"
    buffers = [f"xbufref{index} ref{index} refs vdd 0 sg13g2_buf_1" for index in range(1, len(VTUNE) + 1)]
    for line in [source] + buffers:
        if line not in body:
            raise measure.MeasurementError(f"pump.cir has no line '{line}'")
    start = 1.025e-9 + delay - edge / 2
    body = body.replace(source, f"vref refs 0 pulse(0 {{vdd}} {start:.6g} {edge:.6g} {edge:.6g} {2.5e-9 - edge:.6g} 5n)")
    for index, line in enumerate(buffers, start=1):
        body = body.replace(line, f"rsource{index} refs ref{index} {SOURCE_OHMS}")
    return body


def offsets(wave):
    """Offset of the feedback edge for zero net charge at each held vtune, in ps."""
    t = wave["time"]
    result = {}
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
        result[key] = dict(offset_ps=offset * 1e12, early_fc=early * 1e15, late_fc=late * 1e15)
    return result


def largest_shift(slow_edges, fast_edges):
    """Largest change of the static phase error between two edge rates, over matching vtune points."""
    if set(slow_edges) != set(fast_edges) or not slow_edges:
        raise measure.MeasurementError(f"edge runs cover {sorted(slow_edges)} and {sorted(fast_edges)}")
    shifts = []
    for key in slow_edges:
        first = measure._number(slow_edges[key], f"error at {key}")
        second = measure._number(fast_edges[key], f"error at {key}")
        shifts.append(abs(first - second))
    return max(shifts)


def edge_shift(delay):
    """Static phase error with 20 and 150 ps reference edges straight from the source."""
    errors = {}
    for edge in EDGES:
        print(f"running the reference with {edge * 1e12:.0f} ps edges and no buffer", flush=True)
        errors[edge] = {key: value["offset_ps"] for key, value in offsets(transient(edge, delay)).items()}
        for key, value in errors[edge].items():
            figure(f"spe_ps_edge{edge * 1e12:.0f}_{key}", value)
    return largest_shift(errors[EDGES[1]], errors[EDGES[0]])


def main():
    print("running pump currents at vtune 0.3, 0.575 and 0.85 V", flush=True)
    sweep = pump_dc()
    for key, (up, dn) in pump_currents(sweep).items():
        figure(f"pump_up_ua_{key}", up)
        figure(f"pump_dn_ua_{key}", dn)
        figure(f"pump_mismatch_pct_{key}", 200 * (up - dn) / (up + dn))

    # read the follower's offset with the pump idle and the UP source's headroom
    offsets_mv = dump_offsets(sweep)
    for key, value in offsets_mv.items():
        figure(f"dump_offset_mv_{key}", value)
    figure("dump_offset_mv", measure.worst_magnitude(list(offsets_mv.values())))
    figure("up_source_margin_mv", source_margin(sweep))

    print("running detector, pump and filter at three held vtune values", flush=True)
    wave = transient()
    t = wave["time"]

    # interpolate the zero-charge offset between the early and late cycles
    errors = []
    for key, value in offsets(wave).items():
        errors.append(value["offset_ps"])
        figure(f"charge_fc_early_{key}", value["early_fc"])
        figure(f"charge_fc_late_{key}", value["late_fc"])
        figure(f"spe_ps_{key}", value["offset_ps"])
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
    reset = first_edge(t, wave["v(xpfd2.rst)"], half, "rise", start)
    figure("reset_delay_ps", (reset - max(up_state_rise, dn_rise)) * 1e12)
    figure("pulse_width_ps", (up_fall - up_rise) * 1e12)
    figure("pulse_end_ps", (up_fall - ref) * 1e12)

    # count lock samples that flag the detector as busy
    flags = 0
    for index in range(1, len(VTUNE) + 1):
        for cycle in (2, 3, 4.1):
            flags += int(np.interp(cycle * PERIOD, t, wave[f"v(smp{index})"]) > half)
    figure("unclean_samples", flags)

    # Run the edge-rate check at the corner alone, because the mismatch samples do not need it.
    if os.environ.get("SIGNOFF_SEED", "") in ("", "0"):
        delay = first_edge(t, wave["v(ref2)"], half, "rise", 0) - 1.025e-9
        figure("ref_edge_shift_ps", edge_shift(delay))

    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    figure("cpu_minutes", (usage.ru_utime + usage.ru_stime) / 60)


if __name__ == "__main__":
    try:
        main()
    except (spice.SimulationError, measure.MeasurementError) as exc:
        print(f"pump bench failed: {exc}", file=sys.stderr)
        sys.exit(1)

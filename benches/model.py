#!/usr/bin/env python3
"""Real-number model fit and runs"""

import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice
import vco

ROOT = spice.ROOT
MODEL = ROOT / "models" / "quadclock_model.sv"
TYPICAL = ROOT / "models" / "quadclock_typ.params"

TABLE_POINTS = (0.3, 0.575, 0.85)
SHAPE_BANDS = (0, 5, 10, 15)
SHAPE_POINTS = (0.0, 0.15, 0.45, 0.6)
TEMP_BANDS = (0, 8, 15)
TEMPERATURES = (-40.0, 125.0)
# the corner's own temperature stands in for the nearest of them within this
NEAR_CORNER_C = 20.0
# Temperature points at the tuning table's points only, to keep the bench within its CPU budget
TEMP_POINTS = TABLE_POINTS
REFERENCE_BAND = 8

# Short oscillator runs: the kicks start the ring at full swing, so 2 ns settles it

DIVIDE_RATIO = 32
WINDOW_V = (0.35, 0.575, 0.80)
OFFSET_BUDGET_V = 0.015
PUMP_HEADROOM_V = 0.1
# The closed-loop testbench watches for relock this long after a grant
RELOCK_WATCH_US = 50.0
MIN_GAIN_HZ_PER_V = 1e6

TEMPERATURE = re.compile(r"Doing analysis at TEMP = ([-+0-9.eE]+)")


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "model"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def corner_temperature():
    return float(spice.corner_value("temp"))


# Oscillator points

def run_temperature(name):
    """Temperature that ngspice reports for an oscillator run."""
    log = vco.work_dir(name) / f"{name}.log"
    found = TEMPERATURE.findall(log.read_text()) if log.exists() else []
    if not found:
        raise measure.MeasurementError(f"{log} does not report its temperature")
    return float(found[-1])


def oscillator_point(band, vt, temp=None, start=None):
    """Frequency of one short run from a settled run at temp, checked against the temperature used."""
    label = f"model_b{band}_v{vt:.3f}" + ("" if temp is None else f"_t{temp:g}")
    start = start or vco.nearest_start(vt, temp, band)
    value = vco.point(label, band, vt, temp, start)
    if temp is not None:
        used = run_temperature(label if (band, vt) != (start["band"], start["vt"]) else start["name"])
        if abs(used - temp) > 1e-6:
            raise measure.MeasurementError(f"{label} ran at {used} C, not {temp} C")
    print(f"band {band:2d} vtune {vt:.3f} V {'corner' if temp is None else f'{temp:6.1f} C'}: "
          f"{value / 1e9:.5f} GHz", flush=True)
    return value


def temperature_knots(corner):
    """The corner's temperature and those of TEMPERATURES not within NEAR_CORNER_C of it."""
    nearest = min(TEMPERATURES, key=lambda temp: abs(temp - corner))
    others = [temp for temp in TEMPERATURES if not (temp == nearest and abs(temp - corner) < NEAR_CORNER_C)]
    return sorted(set(others) | {corner})


def measure_points(table, vdd):
    """Shape and temperature points that the fit needs beyond the tuning table."""
    corner = corner_temperature()

    # the tuning table's settled runs are the starts at the corner temperature
    runs = {}
    for band in SHAPE_BANDS:
        for vt in SHAPE_POINTS + (vdd,):
            runs[(band, vt, corner)] = oscillator_point(band, vt)
    shapes = {band: {vt: runs[(band, vt, corner)] for vt in SHAPE_POINTS + (vdd,)} for band in SHAPE_BANDS}

    # temperature shifts are ratios of short runs from the settled run at mid range, at every
    # temperature alike, the corner's included
    temps = {band: {} for band in TEMP_BANDS}
    for temp in temperature_knots(corner):
        run_temp = None if temp == corner else temp
        start = vco.settle_at(REFERENCE_BAND, TABLE_POINTS[1], run_temp)
        for band in TEMP_BANDS:
            temps[band][temp] = {vt: oscillator_point(band, vt, run_temp, start) for vt in TEMP_POINTS}
    return shapes, temps


# Fit

def monotone(values, floor):
    """Nearest rising sequence (pool adjacent violators), then at least floor between points."""
    blocks = [[float(v), 1] for v in values]
    merged = []
    for value, count in blocks:
        merged.append([value, count])
        while len(merged) > 1 and merged[-2][0] >= merged[-1][0]:
            value, count = merged.pop()
            merged[-1] = [(merged[-1][0] * merged[-1][1] + value * count) / (merged[-1][1] + count),
                          merged[-1][1] + count]
    result = []
    for value, count in merged:
        result += [value] * count
    for k in range(1, len(result)):
        result[k] = max(result[k], result[k - 1] + floor)
    return result


def vtune_knots(vdd):
    return sorted(set(SHAPE_POINTS + TABLE_POINTS + (vdd,)))


def shape_of(curve):
    """Each knot's place against the table points, so that another band can take the shape."""
    low, mid, high = (curve[v] for v in TABLE_POINTS)
    shape = {}
    for vt, value in curve.items():
        if vt <= TABLE_POINTS[1]:
            shape[vt] = (value - low) / (mid - low)
        else:
            shape[vt] = 1.0 + (value - mid) / (high - mid)
    return shape


def apply_shape(shape, low, mid, high):
    return {vt: (low + u * (mid - low)) if vt <= TABLE_POINTS[1] else (mid + (u - 1.0) * (high - mid))
            for vt, u in shape.items()}


def fit_curves(table, shapes, vdd):
    """Frequency of every band at every vtune knot, rising in vtune."""
    knots = vtune_knots(vdd)
    for band in range(16):
        values = [table[band][v] for v in TABLE_POINTS]
        if not (values[0] < values[1] < values[2]):
            raise measure.MeasurementError(f"band {band} does not rise over the table points: {values}")

    measured = {}
    for band, points in shapes.items():
        curve = dict(points)
        curve.update({v: table[band][v] for v in TABLE_POINTS})
        if set(curve) != set(knots):
            raise measure.MeasurementError(f"band {band} has points {sorted(curve)}, expected {knots}")
        measured[band] = shape_of(curve)

    curves = {}
    for band in range(16):
        lower = max([b for b in measured if b <= band], default=min(measured))
        upper = min([b for b in measured if b >= band], default=max(measured))
        weight = 0.0 if upper == lower else (band - lower) / (upper - lower)
        shape = {vt: (1 - weight) * measured[lower][vt] + weight * measured[upper][vt] for vt in knots}
        curve = apply_shape(shape, *(table[band][v] for v in TABLE_POINTS))
        values = [curve[vt] for vt in knots]
        fixed = monotone(values, MIN_GAIN_HZ_PER_V * min(np.diff(knots)))
        if max(abs(a - b) for a, b in zip(values, fixed)) > 0:
            print(f"band {band}: curve made rising at the rails", flush=True)
        curves[band] = fixed
    return knots, curves


def fit_drift(temps, vdd):
    """Relative frequency shift of each temperature band from the corner, at each temperature and point."""
    corner = corner_temperature()
    knots = temperature_knots(corner)
    points = TEMP_POINTS
    drift = {}
    for band in TEMP_BANDS:
        if band not in temps or corner not in temps[band]:
            raise measure.MeasurementError(f"no corner-temperature points for band {band}")
        base = temps[band][corner]
        rows = []
        for temp in knots:
            if temp not in temps[band] or set(temps[band][temp]) != set(points):
                raise measure.MeasurementError(f"band {band} lacks points at {temp} C")
            rows.append([temps[band][temp][v] / base[v] - 1.0 for v in points])
        drift[band] = rows
    return knots, points, drift


# Parameter file

def loop_block(loop, vdd, offsets=(0.0, 0.0, 0.0)):
    """The names of the detector, pump, filter and tuning window, in file order."""
    values = {"vdd_v": vdd, "divide_ratio": DIVIDE_RATIO,
              "pump_up_a": loop["pump_up_a"], "pump_dn_a": loop["pump_dn_a"],
              "pump_headroom_v": PUMP_HEADROOM_V, "pfd_overlap_s": loop["overlap_s"],
              "lock_sample_delay_s": loop["sample_s"],
              "lf_r1_ohm": loop["r1"], "lf_c1_f": loop["c1"], "lf_c2_f": loop["c2"],
              "lf_r3_ohm": loop["r3"], "lf_c3_f": loop["c3"]}
    values.update(load_values(loop["load"]))
    values.update(offset_values(loop["offsets"]))
    for name, threshold, offset in zip(("lo", "mid", "hi"), WINDOW_V, offsets):
        values[f"window_{name}_v"] = threshold
        values[f"window_{name}_offset_v"] = offset
    return values


def model_values(table, shapes, temps, loop, vdd, offsets=(0.0, 0.0, 0.0)):
    """Every name the model reads, in file order."""
    values = loop_block(loop, vdd, offsets)

    knots, curves = fit_curves(table, shapes, vdd)
    values["band_first"] = 0
    values["band_last"] = 15
    values["vtune_knots"] = len(knots)
    for k, vt in enumerate(knots):
        values[f"vtune_knot_{k}"] = vt
    for band in range(16):
        for k, value in enumerate(curves[band]):
            values[f"f_hz_b{band}_k{k}"] = value

    temp_knots, points, drift = fit_drift(temps, vdd)
    values["temp_knots"] = len(temp_knots)
    values["temp_bands"] = len(TEMP_BANDS)
    values["temp_vtunes"] = len(points)
    for i, temp in enumerate(temp_knots):
        values[f"temp_knot_{i}"] = temp
    for j, band in enumerate(TEMP_BANDS):
        values[f"temp_band_{j}"] = band
    for v, vt in enumerate(points):
        values[f"temp_vtune_{v}"] = vt
    for j, band in enumerate(TEMP_BANDS):
        for i in range(len(temp_knots)):
            for v in range(len(points)):
                values[f"drift_b{j}_t{i}_v{v}"] = drift[band][i][v]
    return values


def write_params(path, values, corner, source="the blocks bench"):
    lines = [f"# Generated by benches/model.py from {source} at the {corner} corner; do not edit",
             f"# corner {corner}, temperature {corner_temperature():g} C"]
    lines += [f"{name} {value:.9g}" for name, value in values.items()]
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    Path(path).write_text("\n".join(lines) + "\n")
    print(f"wrote {len(values)} model parameters to {path}", flush=True)


def read_params(path):
    values = {}
    for number, line in enumerate(Path(path).read_text().splitlines(), start=1):
        if not line.strip() or line.lstrip().startswith("#"):
            continue
        parts = line.split()
        if len(parts) != 2:
            raise measure.MeasurementError(f"{path} line {number} does not parse: {line}")
        values[parts[0]] = float(parts[1])
    return values


# Pump, detector and filter

FILTER_DECK = """
{elements}
.control
set num_threads=1
op
{op_prints}
ac lin 1 1e6 1e6
{ac_prints}
.endc
"""


def filter_netlist():
    """Lines of the lf subcircuit from the corner's netlist, or from the xschem build."""
    candidates = [Path(os.environ["SIGNOFF_NETLIST"])] if os.environ.get("SIGNOFF_NETLIST") else []
    candidates.append(ROOT / "build" / "xschem" / "lf.spice")
    for path in candidates:
        if not path.exists():
            continue
        texts = [path.read_text()]
        texts += [Path(name).read_text() for name in re.findall(r'^\.include\s+"([^"]+)"', texts[0], re.M)
                  if Path(name).exists()]
        for text in texts:
            match = re.search(r"^\.subckt\s+lf\s+(.*?)^\.ends", text, re.M | re.S | re.I)
            if match:
                return match.group(1).splitlines()
    raise measure.MeasurementError("no lf subcircuit in the corner netlist or build/xschem/lf.spice")


def filter_values(lines=None, measured=None):
    """R1, C1, C2, R3 and the fixed C3 of the filter, each element simulated at the corner."""
    lines = filter_netlist() if lines is None else lines
    resistors, capacitors = [], []
    for line in lines:
        words = line.split()
        if not words or words[0].startswith(("*", ".")):
            continue
        if "rppd" in words:
            resistors.append(words)
        elif "cap_cmim" in words:
            capacitors.append(words)
        elif words[0].lower().startswith("cw_"):
            capacitors.append(words)
    if len(resistors) != 2 or len(capacitors) < 3:
        raise measure.MeasurementError(f"filter has {len(resistors)} rppd and {len(capacitors)} capacitors")

    if measured is None:
        measured = measure_elements(resistors, capacitors)

    nets = {}
    for words in capacitors:
        if words[2] != "vss":
            raise measure.MeasurementError(f"filter capacitor {words[0]} is not to vss")
        nets[words[1]] = nets.get(words[1], 0.0) + measured[words[0]]
    pairs = {frozenset(words[1:3]): measured[words[0]] for words in resistors}
    series = pairs.get(frozenset(("cp_out", "zero")))
    output = pairs.get(frozenset(("cp_out", "vtune")))
    if series is None or output is None or set(nets) != {"zero", "cp_out", "vtune"}:
        raise measure.MeasurementError(f"unexpected filter topology: {sorted(nets)} {[sorted(p) for p in pairs]}")
    return dict(r1=series, c1=nets["zero"], c2=nets["cp_out"], r3=output, c3=nets["vtune"])


def measure_elements(resistors, capacitors):
    """Resistance from a 1 V operating point and capacitance from a 1 MHz admittance."""
    elements, op_prints, ac_prints = [], [], []
    for index, words in enumerate(resistors):
        node = f"r{index}"
        elements += [f"v{node} {node} 0 dc 1", f"{words[0]} {node} 0 0 " + " ".join(words[4:])]
        op_prints.append(f"let value = 1 / abs(i(v{node}))\necho {words[0]}_value = $&value")
    for index, words in enumerate(capacitors):
        node = f"c{index}"
        elements.append(f"v{node} {node} 0 dc 0 ac 1")
        elements.append(f"{words[0]} {node} 0 " + " ".join(words[3:]))
        ac_prints.append(f"let value = abs(imag(i(v{node}))) / (2 * pi * 1e6)\necho {words[0]}_value = $&value")
    body = FILTER_DECK.format(elements="\n".join(elements), op_prints="\n".join(op_prints),
                              ac_prints="\n".join(ac_prints))
    figures = spice.run(work_dir("filter"), "filter", spice.deck_text("filter elements", body))
    values = {}
    for words in resistors + capacitors:
        key = f"{words[0]}_value"
        if key not in figures or not figures[key] > 0:
            raise measure.MeasurementError(f"filter element {words[0]} was not measured")
        values[words[0]] = figures[key]
    for name, value in values.items():
        print(f"filter {name}: {value:.4g}", flush=True)
    return values


def detector_and_pump():
    """Pump currents at mid window from the loop gain run, and the detector's pulse from the pump bench."""
    import loopgain
    import pump

    currents = loopgain.pump_current()
    middle = list(loopgain.POINTS).index(TABLE_POINTS[1])
    up_ua, dn_ua = currents[0][middle] * 1e6, currents[1][middle] * 1e6
    wave = pump.transient()
    t = wave["time"]
    half = float(spice.corner_value("vdd")) / 2
    start = 3 * pump.PERIOD
    ref = pump.first_edge(t, wave["v(ref2)"], half, "rise", start)
    rise = pump.first_edge(t, wave["v(up2)"], half, "rise", start)
    fall = pump.first_edge(t, wave["v(up2)"], half, "fall", start)
    late = pump.first_edge(t, wave["v(xpfd2.ref_late)"], half, "rise", start)
    overlap = fall - rise
    if not 0 < overlap < 1e-9 or not 0 < rise - ref < late - ref:
        raise measure.MeasurementError(f"detector pulse from {(rise - ref) * 1e12:.0f} to {(fall - ref) * 1e12:.0f} ps "
                                       f"after the reference edge, sampled at {(late - ref) * 1e12:.0f} ps, "
                                       "is not a reset pulse")

    # the model's UP rises at the reference edge itself, so its sampler waits less by the clock-to-output time
    sample = late - rise
    print(f"pump UP {up_ua:.1f} uA, DN {dn_ua:.1f} uA at 0.575 V, detector overlap {overlap * 1e12:.0f} ps "
          f"from {(rise - ref) * 1e12:.0f} ps after the reference edge, lock sampler clocked at "
          f"{(late - ref) * 1e12:.0f} ps", flush=True)

    # the static phase error at each held vtune, which the model's detector takes as its own
    errors = pump.offsets(wave)
    offsets = [(pump.VTUNE[key], errors[key]["offset_ps"] * 1e-12) for key in pump.VTUNE]
    print("static phase error " + ", ".join(f"{error * 1e12:.1f} ps at {vt} V" for vt, error in offsets),
          flush=True)
    return dict(pump_up_a=up_ua * 1e-6, pump_dn_a=dn_ua * 1e-6, overlap_s=overlap, sample_s=sample,
                offsets=offsets)


def offset_values(offsets):
    """The detector's static phase error over vtune, as the model reads it."""
    offsets = sorted(offsets)
    if not offsets:
        raise measure.MeasurementError("no static phase error to give the model")
    values = {"pfd_offset_vtunes": len(offsets)}
    for k, (vt, seconds) in enumerate(offsets):
        if not np.isfinite(seconds) or abs(seconds) >= 200e-12:
            raise measure.MeasurementError(f"static phase error {seconds:g} s at {vt} V is out of range")
        values[f"pfd_offset_vtune_{k}"] = vt
        values[f"pfd_offset_s_{k}"] = seconds
    return values


def loop_values(load):
    values = detector_and_pump()
    values.update(filter_values())
    values["load"] = load
    farads = np.asarray(load["farads"], dtype=float)
    print(f"filter R1 {values['r1']:.0f} ohm, C1 {values['c1'] * 1e12:.2f} pF, C2 {values['c2'] * 1e12:.3f} pF, "
          f"R3 {values['r3']:.0f} ohm, C3 {values['c3'] * 1e15:.0f} fF and {farads.min() * 1e15:.0f} to "
          f"{farads.max() * 1e15:.0f} fF of varactors", flush=True)
    return values


# Varactor load on vtune

def load_vtunes(vdd):
    """Tuning voltages of the load table: the model's own vtune knots."""
    return vtune_knots(vdd)


def load_sweep(vtunes, temperatures):
    """Control lines of the load deck: an operating point and a 3 MHz admittance at every point."""
    lines = []
    for i, temp in enumerate(temperatures):
        lines += [f"option temp={temp:g}", "op", "let bias = v(vvar)", f"echo varactor_bias_v_t{i} = $&bias"]
        for k, vt in enumerate(vtunes):
            lines += [f"alter vt dc={vt:.6g}", "ac lin 1 3e6 3e6",
                      "let cap = imag(1 / v(vtune)) / (2 * pi * 3e6)",
                      f"echo varactor_load_f_t{i}_v{k} = $&cap"]
    return "\n".join(lines)


def load_table(figures, vtunes, temperatures):
    """The load deck's figures as a table, with every point present and positive."""
    farads, biases = [], []
    for i, temp in enumerate(temperatures):
        bias = figures.get(f"varactor_bias_v_t{i}")
        if bias is None or not 0 < bias < 2:
            raise measure.MeasurementError(f"load deck gave no varactor bias at {temp:g} C")
        biases.append(bias)
        row = []
        for k, vt in enumerate(vtunes):
            value = figures.get(f"varactor_load_f_t{i}_v{k}")
            if value is None or not np.isfinite(value) or not 0 < value < 1e-9:
                raise measure.MeasurementError(f"load deck gave no capacitance at {vt:g} V and {temp:g} C")
            row.append(value)
        farads.append(row)
    if list(vtunes) != sorted(set(vtunes)) or list(temperatures) != sorted(set(temperatures)):
        raise measure.MeasurementError("load table points must rise")
    return dict(vtunes=list(vtunes), temperatures=list(temperatures), farads=farads, biases=biases)


def constant_load(farads, vtune, temperature):
    """A table of one point, which the model holds at every vtune and temperature."""
    return dict(vtunes=[vtune], temperatures=[temperature], farads=[[farads]])


def load_values(load):
    values = {"varactor_load_vtunes": len(load["vtunes"]),
              "varactor_load_temperatures": len(load["temperatures"])}
    for k, vt in enumerate(load["vtunes"]):
        values[f"varactor_load_vtune_{k}"] = vt
    for i, temp in enumerate(load["temperatures"]):
        values[f"varactor_load_temperature_{i}"] = temp
    for i in range(len(load["temperatures"])):
        for k in range(len(load["vtunes"])):
            values[f"varactor_load_f_t{i}_v{k}"] = load["farads"][i][k]
    return values


def varactor_load(values, vtune, temperature):
    """The load that the model puts on vtune: linear between the table's points, flat beyond them."""
    vtunes = [values[f"varactor_load_vtune_{k}"] for k in range(int(values["varactor_load_vtunes"]))]
    temperatures = [values[f"varactor_load_temperature_{i}"]
                    for i in range(int(values["varactor_load_temperatures"]))]
    rows = [np.interp(vtune, vtunes, [values[f"varactor_load_f_t{i}_v{k}"] for k in range(len(vtunes))])
            for i in range(len(temperatures))]
    return float(np.interp(temperature, temperatures, rows))


# Model runs

RESULT = re.compile(r"^result (\w+) ([-+0-9.eE]+|nan|inf)\s*$")
RTL = ROOT / "rtl"
CLOSED_LOOP_TOP = ROOT / "benches" / "model_tb.sv"
STEP_TOP = ROOT / "benches" / "model_step_tb.sv"


def build(folder, top, params, sources):
    """Compile a model run with Verilator; returns the executable."""
    if shutil.which("verilator") is None:
        raise measure.MeasurementError("verilator is not installed")
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    command = ["verilator", "--binary", "--timing", "-Wno-fatal", "-Wno-lint", "-Wno-style",
               "--top-module", top, f'-DMODEL_PARAMS="{Path(params).resolve()}"',
               "-Mdir", str(folder / "obj"), "-o", top] + [str(s) for s in sources]
    proc = subprocess.run(command, cwd=folder, capture_output=True, text=True)
    (folder / "build.log").write_text(proc.stdout + proc.stderr)
    executable = folder / "obj" / top
    if proc.returncode != 0 or not executable.exists():
        tail = "\n".join((proc.stdout + proc.stderr).splitlines()[-15:])
        raise measure.MeasurementError(f"verilator build of {top} failed:\n{tail}")
    return executable


def closed_loop_sources():
    sources = sorted(RTL.glob("*.sv"))
    if not sources:
        raise measure.MeasurementError("no controller sources under rtl/")
    return [MODEL] + sources + [CLOSED_LOOP_TOP]


def run(executable, label, **plusargs):
    """One model run; returns its results and fails on any model error."""
    args = [str(executable)] + [f"+{key}={value}" for key, value in plusargs.items()]
    proc = subprocess.run(args, cwd=Path(executable).parent, capture_output=True, text=True)
    log = proc.stdout + proc.stderr
    (Path(executable).parent / f"{label}.log").write_text(log)
    errors = [line for line in log.splitlines() if re.search(r"%Error|%Fatal|ERROR|%Warning", line)]
    if proc.returncode != 0 or errors:
        tail = "\n".join((errors or log.splitlines())[-10:])
        raise measure.MeasurementError(f"model run {label} failed (exit {proc.returncode}):\n{tail}")
    results = {}
    for line in log.splitlines():
        match = RESULT.match(line)
        if match:
            results.setdefault(match.group(1), []).append(float(match.group(2)))
    return results, log


def need(results, name, label):
    """Last value of a result that the run must give."""
    if name not in results or not np.isfinite(results[name][-1]):
        raise measure.MeasurementError(f"model run {label} gave no {name}")
    return results[name][-1]


def drift_runs(executable, ramp_us, grant_latency_us, late_grant_us):
    """Slow ramp from -40 to 125 C, and a heat-then-cool case with a late grant."""
    worst = {}
    cases = (("drift_ramp", {}), ("drift_late", {"late_grant_us": late_grant_us}))
    for case, extra in cases:
        results, _ = run(executable, case, case=case, t_start_c=TEMPERATURES[0], t_end_c=TEMPERATURES[-1],
                         ramp_us=ramp_us, grant_latency_us=grant_latency_us, **extra)
        low = need(results, "vtune_min_v", case)
        high = need(results, "vtune_max_v", case)
        steps = need(results, "band_steps", case)
        violations = need(results, "grant_violations", case)
        print(f"model {case}: band {need(results, 'search_band', case):.0f} chosen at -40 C, vtune "
              f"{low:.3f} to {high:.3f} V, {steps:.0f} band steps, {violations:.0f} grant violations",
              flush=True)
        if violations:
            raise measure.MeasurementError(f"model run {case} broke the grant rule")
        worst["drift_vtune_min_v"] = min(low, worst.get("drift_vtune_min_v", np.inf))
        worst["drift_vtune_max_v"] = max(high, worst.get("drift_vtune_max_v", -np.inf))
        worst["drift_band_steps"] = max(steps, worst.get("drift_band_steps", -np.inf))
    return worst


def relock_run(executable, grant_latency_us):
    results, _ = run(executable, "relock", case="relock", t_start_c=corner_temperature(),
                     grant_latency_us=grant_latency_us)
    relock = need(results, "relock_us", "relock")
    if relock < 0:
        print(f"model relock: no lock within the run's {RELOCK_WATCH_US:g} us watch, so relock_us reads "
              "the watch and the vtune distance 100 %", flush=True)
        return RELOCK_WATCH_US, 100.0
    distance = need(results, "relock_distance_pct", "relock")
    print(f"model relock: step requested at {need(results, 'relock_request_c', 'relock'):.1f} C with the "
          f"reference {need(results, 'relock_reference_ppm', 'relock'):.0f} ppm fast, lock declared "
          f"{relock:.2f} us after the band moved, vtune {need(results, 'relock_vtune_v', 'relock'):.4f} V "
          f"against {need(results, 'relock_final_vtune_v', 'relock'):.4f} V later", flush=True)
    return relock, distance


# Search at the overlap limit

def squeeze(values, overlap=1 / 3):
    """Scale every band's tuning about its 0.575 V frequency until adjacent bands overlap by the limit."""
    knots = [values[f"vtune_knot_{k}"] for k in range(int(values["vtune_knots"]))]
    low_knot, mid_knot, high_knot = (knots.index(v) for v in TABLE_POINTS)

    def curve(band, k, scale):
        centre = values[f"f_hz_b{band}_k{mid_knot}"]
        return centre + scale * (values[f"f_hz_b{band}_k{k}"] - centre)

    def least(scale):
        return measure.band_overlap([curve(b, low_knot, scale) for b in range(16)],
                                    [curve(b, high_knot, scale) for b in range(16)])

    # a part already at or below the limit is run as measured
    low_scale, high_scale = 1e-3, 1.0
    if least(high_scale) > overlap:
        for _ in range(60):
            middle = (low_scale + high_scale) / 2
            if least(middle) < overlap:
                low_scale = middle
            else:
                high_scale = middle
    squeezed = dict(values)
    for band in range(16):
        for k in range(len(knots)):
            squeezed[f"f_hz_b{band}_k{k}"] = curve(band, k, high_scale)
    return squeezed, high_scale, least(high_scale), mid_knot


def shift_all(values, factor):
    moved = dict(values)
    for name in values:
        if name.startswith("f_hz_"):
            moved[name] = values[name] * factor
    return moved


def search_runs(folder, values, corner):
    """Searches at the overlap limit with the window narrowed by the offset budget."""
    squeezed, scale, overlap, mid_knot = squeeze(values)
    print(f"search runs: tuning scaled by {scale:.3f} to an overlap of {overlap:.3f} of a step", flush=True)
    centres = [squeezed[f"f_hz_b{b}_k{mid_knot}"] for b in range(16)]
    target = DIVIDE_RATIO * 200e6
    below = max([b for b in range(15) if centres[b] <= target], default=7)
    step = centres[below + 1] / centres[below] - 1

    worst = None
    executable = None
    for mid_sign in (1, -1):
        for eighth in range(8):
            trial = shift_all(squeezed, 1 / (1 + step * eighth / 8))
            trial["window_lo_offset_v"] = OFFSET_BUDGET_V
            trial["window_mid_offset_v"] = mid_sign * OFFSET_BUDGET_V
            trial["window_hi_offset_v"] = -OFFSET_BUDGET_V
            params = Path(folder) / "search.params"
            write_params(params, trial, corner)
            label = f"search_{'plus' if mid_sign > 0 else 'minus'}{eighth}"
            # the file is read at run time, so one build serves every trial
            if executable is None:
                executable = build(Path(folder) / "search", "model_tb", params, closed_loop_sources())
            results, _ = run(executable, label, case="search", t_start_c=corner_temperature())
            fail = need(results, "search_cal_fail", label)
            final = need(results, "search_final_vtune_v", label)
            print(f"model {label}: band {need(results, 'search_final_band', label):.0f}, vtune {final:.3f} V, "
                  f"cal_fail {fail:.0f}", flush=True)
            badness = (fail, abs(final - TABLE_POINTS[1]))
            if worst is None or badness > worst[0]:
                worst = (badness, fail, final)
    return worst[1], worst[2]


# Benches

RAMP_US = 1000.0
GRANT_LATENCY_US = 2.0
LATE_GRANT_US = 40.0


def corner_name():
    return os.environ.get("SIGNOFF_CORNER", "typ")


def fit(table, vtune_load):
    """Measure, fit and return the model's parameters at this corner."""
    vdd = float(spice.corner_value("vdd"))
    if not isinstance(table, dict) or set(table) != set(range(16)):
        raise measure.MeasurementError("the oscillator bench gave no tuning table for 16 bands")

    # the oscillator bench gives each band as its frequencies at the table points, in order
    if tuple(vco.TUNE_POINTS) != TABLE_POINTS:
        raise measure.MeasurementError(f"the oscillator bench tunes at {vco.TUNE_POINTS}, not {TABLE_POINTS}")
    table = {band: dict(zip(TABLE_POINTS, (float(f) for f in row))) if not isinstance(row, dict) else row
             for band, row in table.items()}
    print(f"model fit at the {corner_name()} corner ({corner_temperature():g} C): shape and temperature points",
          flush=True)
    shapes, temps = measure_points(table, vdd)
    load = vtune_load(REFERENCE_BAND, load_vtunes(vdd), temperature_knots(corner_temperature()))
    return model_values(table, shapes, temps, loop_values(load), vdd)


def blocks(table, vtune_load):
    """The blocks bench's part: fit, parameter file and the model's drift, relock and search runs.

    Returns the fitted parameters, which the jitter and spur estimate reads for the loop.
    """
    start = child_cpu_minutes()
    values = fit(table, vtune_load)
    fit_cpu = child_cpu_minutes() - start
    folder = work_dir("runs")
    params = folder / f"quadclock_{corner_name()}.params"
    write_params(params, values, corner_name())

    print("model runs (real-number model with the controller, Verilator)", flush=True)
    executable = build(folder / "closed_loop", "model_tb", params, closed_loop_sources())
    print(f"drift: search at -40 C, then a {RAMP_US:g} us ramp to 125 C with grants {GRANT_LATENCY_US:g} us "
          f"after each request; and heat until a request, cool with the grant {LATE_GRANT_US:g} us late",
          flush=True)
    drift = drift_runs(executable, RAMP_US, GRANT_LATENCY_US, LATE_GRANT_US)
    relock, distance = relock_run(executable, GRANT_LATENCY_US)
    cal_fail, final = search_runs(folder, values, corner_name())

    print("figures below come from the real-number model", flush=True)
    for name, value in drift.items():
        figure(name, value)
    figure("relock_us", relock)
    figure("relock_vtune_error_pct", abs(distance))
    figure("search_cal_fail", cal_fail)
    figure("search_final_vtune_v", final)
    figure("model_fit_cpu_minutes", fit_cpu)
    figure("model_cpu_minutes", child_cpu_minutes() - start)
    return values


def child_cpu_minutes():
    import resource
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def typical():
    """Write the committed typical parameter file from a fresh fit at the typical corner."""
    import characterise

    os.environ["SIGNOFF_CORNER"] = "typ"
    table = vco.main(["tune"])
    values = fit(table, characterise.varactor_loads)
    write_params(TYPICAL, values, "typ")


# Phase-step comparison for the loop bench

STEP_KNOTS = tuple(float(v) for v in np.round(np.arange(0.15, 1.001, 0.05), 3))


def step_values(fit, neighbours, loop, vdd):
    """Parameters for the step run: the preset band and its neighbours at the corner temperature."""
    values = loop_block(loop, vdd)
    bands = sorted(neighbours)
    values["band_first"] = bands[0]
    values["band_last"] = bands[-1]
    values["vtune_knots"] = len(STEP_KNOTS)
    for k, vt in enumerate(STEP_KNOTS):
        values[f"vtune_knot_{k}"] = vt

    # each band as the quadratic through its three points, so the preset band matches the settling run
    for band in bands:
        f0, k1, k2, v0 = neighbours[band]
        curve = [f0 + k1 * (vt - v0) + k2 * (vt - v0) ** 2 for vt in STEP_KNOTS]
        if not np.all(np.diff(curve)[3:-3] > 0):
            raise measure.MeasurementError(f"band {band} quadratic does not rise over 0.3 to 0.85 V")
        curve = monotone(curve, MIN_GAIN_HZ_PER_V * 0.05)
        for k, value in enumerate(curve):
            values[f"f_hz_b{band}_k{k}"] = value
    values.update({"temp_knots": 1, "temp_bands": 1, "temp_vtunes": 1, "temp_knot_0": corner_temperature(),
                   "temp_band_0": fit["band"], "temp_vtune_0": TABLE_POINTS[1], "drift_b0_t0_v0": 0.0})
    return values


def lock_load(fit):
    """The settling run's varactor load at the lock point, held by the model at every vtune."""
    return constant_load(fit["cvtune"], fit["vlock"], corner_temperature())


def neighbour_fits(fit, band_curve):
    """Quadratic fits of the preset band and the bands either side of it, about the same point."""
    neighbours = {fit["band"]: (fit["f0"], fit["k1"], fit["k2"], fit["v0"])}
    for band in (fit["band"] - 1, fit["band"] + 1):
        if 0 <= band <= 15:
            k2, k1, f0 = np.polyfit(np.array(TABLE_POINTS) - fit["v0"], band_curve(band), 2)
            neighbours[band] = (f0, k1, k2, fit["v0"])
    return neighbours


def relock_values(fit, neighbours, loop, vdd):
    """Parameters for a relock run from the preset band and its neighbours alone.

    The search walks the whole code range from vtune at 0 V, so the curves run from 0 V to vdd and
    every other band is the nearest measured one moved by the measured step between bands.
    """
    values = step_values(fit, neighbours, loop, vdd)
    measured = sorted(neighbours)
    if len(measured) < 2:
        raise measure.MeasurementError("a relock fit needs the preset band and at least one neighbour")
    knots = sorted({0.0, 0.1, vdd} | set(STEP_KNOTS))
    for key in [key for key in values if key.startswith(("vtune_knot_", "f_hz_b"))]:
        del values[key]
    values["vtune_knots"] = len(knots)
    for k, vt in enumerate(knots):
        values[f"vtune_knot_{k}"] = vt

    # each measured band as its quadratic, made rising where it bends over past the fit points
    curves = {}
    for band in measured:
        f0, k1, k2, v0 = neighbours[band]
        curve = [f0 + k1 * (vt - v0) + k2 * (vt - v0) ** 2 for vt in knots]
        curves[band] = np.array(monotone(curve, MIN_GAIN_HZ_PER_V * 0.05))
    step = (curves[measured[-1]] - curves[measured[0]]) / (measured[-1] - measured[0])
    if np.any(step <= 0):
        raise measure.MeasurementError(f"bands {measured[0]} to {measured[-1]} do not rise with the code")
    for band in range(16):
        nearest = min(measured, key=lambda b: abs(b - band))
        curve = curves[nearest] + (band - nearest) * step
        for k, value in enumerate(curve):
            values[f"f_hz_b{band}_k{k}"] = value
    values["band_first"] = 0
    values["band_last"] = 15
    return values


def preset_relock(fit, band_curve):
    """The relock bench's part: the model's relock with the preset band and its neighbours."""
    vdd = float(spice.corner_value("vdd"))
    neighbours = neighbour_fits(fit, band_curve)
    values = relock_values(fit, neighbours, loop_values(lock_load(fit)), vdd)
    folder = work_dir("relock")
    params = folder / "relock.params"
    write_params(params, values, corner_name(), source="the relock bench")
    executable = build(folder / "closed_loop", "model_tb", params, closed_loop_sources())
    return relock_run(executable, GRANT_LATENCY_US)


def step_errors(values, folder, vtune, band, cycles, step_ps):
    """Detector error at each reference edge of a model run started with a phase step."""
    folder = Path(folder)
    params = folder / "step.params"
    write_params(params, values, corner_name())
    executable = build(folder / "step", "model_step_tb", params, [MODEL, STEP_TOP])
    results, _ = run(executable, "step", band=band, vtune=f"{vtune:.6f}", temp_c=corner_temperature(),
                     cycles=cycles, step_ps=step_ps)
    errors = np.array(results.get("error_ps", []))
    if errors.size != cycles:
        raise measure.MeasurementError(f"model step run gave {errors.size} errors, expected {cycles}")
    return errors


def step_difference_pct(model_ps, transistor_ps, step_ps):
    """Largest difference of two error sequences, edge by edge, as a share of the step."""
    model_ps = np.asarray(model_ps, dtype=float)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    count = min(model_ps.size, transistor_ps.size)
    if count < 20:
        raise measure.MeasurementError(f"only {count} reference edges to compare")
    if not (np.all(np.isfinite(model_ps[:count])) and np.all(np.isfinite(transistor_ps[:count]))):
        raise measure.MeasurementError("an error sequence holds a non-finite value")
    return float(np.max(np.abs(model_ps[:count] - transistor_ps[:count]))) / abs(step_ps) * 100


def loop_comparison(fit, band_curve, transistor_ps, step_ps):
    """The loop bench's part: the model's errors on the settling run's phase step and their largest
    difference from the transistors' as a share of the step."""
    vdd = float(spice.corner_value("vdd"))
    neighbours = neighbour_fits(fit, band_curve)
    values = step_values(fit, neighbours, loop_values(lock_load(fit)), vdd)
    transistor_ps = np.asarray(transistor_ps, dtype=float)
    errors = step_errors(values, work_dir("step"), fit["vlock"], fit["band"], transistor_ps.size, step_ps)
    print("model step errors (ps), every tenth edge: "
          + " ".join(f"{value:.0f}" for value in errors[::10]), flush=True)
    print("transistor step errors (ps), every tenth edge: "
          + " ".join(f"{value:.0f}" for value in transistor_ps[::10]), flush=True)
    return errors, step_difference_pct(errors, transistor_ps, step_ps)


if __name__ == "__main__":
    if sys.argv[1:] != ["typical"]:
        sys.exit("usage: model.py typical")
    try:
        typical()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)

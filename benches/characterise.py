#!/usr/bin/env python3
"""Oscillator characterisation and closed-loop runs"""

import os
import re
import resource
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import loopgain
import measure
import model
import noise
import spice
import vco

ROOT = spice.ROOT
REF_PERIOD = 5e-9
F_TARGET = 6.4e9
FIT_POINTS = (0.3, 0.575, 0.85)
SETTLE_STOP = 0.7e-6
# R1 C1 is 275 ns, so the 500 ps step leaves a tail of 10 ps or more at 0.7 us
SETTLE_SEGMENT = 0.1e-6
SETTLE_LIMIT = 2.0e-6
SETTLED_WITHIN_PS = 1.0
LOCK_STOP = 0.25e-6
# the settling run's overshoot moves by up to 11 points between largest steps of 10 to 40 ps
SETTLE_TMAX = 15e-12
BAND_STEP_HZ = 80e6
# the varactor gates relax through 10 kOhm into 1.1 pF and vvar within about 30 ns of a start
# the swing is least at the lowest band and tuning point, and largest at the highest
PROBE_STOP = 7e-9
PHASE_STEP = 500e-12
SMALL_STEP = 50e-12
SMALL_STOP = 0.3e-6
SMALL_ERROR = 100e-12
LOCK_CYCLES = 20
COUNT_CYCLES = 10
CYCLES_WAVES = ["ref", "fb", "tank0", "tank2", "idd", "zero", "cp_out", "vtune", "probe"]
SETTLE_WAVES = ["ref", "fb", "vtune", "up", "dn"]


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "characterise"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


# Oscillator fit

FIT_RUNS = {}


def band_point(band, vt):
    """Frequency of one band at one tuning voltage, from a short run off the nearest settled run."""
    if (band, vt) not in FIT_RUNS:
        if not vco.STARTS:
            vco.settle_at(vco.SETTLE_BAND, FIT_POINTS[1])
        FIT_RUNS[(band, vt)] = vco.point(f"fit_b{band}_v{vt}", band, vt)
        print(f"band {band} vtune {vt:.3f} V: {FIT_RUNS[(band, vt)] / 1e9:.4f} GHz", flush=True)
    return FIT_RUNS[(band, vt)]


def band_curve(band):
    """Frequency of one band at the fit points, from the oscillator bench."""
    return np.array([band_point(band, vt) for vt in FIT_POINTS])


def walk_start(middle, band=8):
    """Band to start the walk from, moved toward the target from the first band's middle frequency.

    A band reaches about 80 MHz either side of its middle, and the bands step 60 to 75 MHz, so the
    move falls short and the walk ends it.
    """
    if abs(F_TARGET - middle) <= BAND_STEP_HZ:
        return band
    step = int(abs(F_TARGET - middle) // BAND_STEP_HZ)
    return min(15, max(0, band + (step if F_TARGET > middle else -step)))


def walk_bands(curve, band=8, most=6):
    """Tuning curves from the starting band toward the one whose lock point lies nearest mid range."""
    curves = {}
    while len(curves) < most:
        curves[band] = curve(band)
        vlock = loopgain.lock_point(curves[band], F_TARGET, FIT_POINTS)

        # step toward the band whose lock point is nearer mid range, until the step returns
        if vlock is None:
            step = 1 if F_TARGET > curves[band][-1] else -1
        else:
            step = 1 if vlock > loopgain.MIDDLE else -1
        following = min(15, max(0, band + step))
        if following in curves:
            break
        band = following
    return curves


def walked_curve(curves):
    """A band's curve from the walk when it ran there, else from its own short runs."""
    return lambda band: curves[band] if band in curves else band_curve(band)


def fit_preset_band():
    """Band whose lock point lies nearest mid range, the band search's rule, and its quadratic fit."""
    curves = walk_bands(band_curve, walk_start(band_point(8, FIT_POINTS[1])))
    band, vlock = loopgain.preset_band(curves, F_TARGET)
    loopgain.gains(curves[band], FIT_POINTS)
    k2, k1, f0 = loopgain.quadratic(curves[band], FIT_POINTS)
    return dict(band=band, f0=f0, k1=k1, k2=k2, v0=FIT_POINTS[1], vlock=vlock, curve=curves[band]), curves


def varactor_loads(band, vtunes, temperatures, name="vtune_load"):
    """Small-signal capacitance that the varactors put on vtune, with the bias cell's own vvar, at each
    temperature and tuning voltage, from one deck."""
    start = child_cpu_minutes()
    params = dict(vt=vtunes[0])
    params.update(vco.band_bits(band))
    body = (ROOT / "benches" / "loop_vtune_cap.cir").read_text()
    body = body.replace("{sweep}", model.load_sweep(vtunes, temperatures))
    figures = spice.run(work_dir(name), name,
                        spice.deck_text("varactor load on vtune", body, params, ["netlists/qvco.spice"]))
    load = model.load_table(figures, vtunes, temperatures)
    for temp, bias, row in zip(temperatures, load["biases"], load["farads"]):
        print(f"varactor load at {temp:g} C, vvar {bias:.4f} V: "
              + ", ".join(f"{value * 1e15:.0f}" for value in row) + " fF at "
              + ", ".join(f"{vt:g}" for vt in vtunes) + " V", flush=True)
    print(f"varactor load deck: {len(vtunes) * len(temperatures)} points, "
          f"{child_cpu_minutes() - start:.3f} CPU minutes", flush=True)
    return load


def vtune_load(fit):
    """Small-signal capacitance that the varactors put on vtune at the lock point and the corner."""
    load = varactor_loads(fit["band"], [fit["vlock"]], [float(spice.corner_value("temp"))])
    return load["farads"][0][0]


def filter_capacitance(netlist=ROOT / "build" / "xschem" / "lf.spice"):
    """Capacitance of each filter node to vss, from the filter's netlist (MIM area only)."""
    text = Path(netlist).read_text()
    caps = {}
    for line in text.splitlines():
        match = re.match(r"XC\S*\s+(\S+)\s+vss\s+cap_cmim\s+w=(\S+)\s+l=(\S+)\s+m=(\d+)", line)
        if match:
            node, w, l, m = match.group(1), float(match.group(2)), float(match.group(3)), int(match.group(4))
            caps[node] = caps.get(node, 0.0) + 1.5e-3 * (w * 1e6) * (l * 1e6) * m * 1e-12
    if set(caps) - {"vtune"} != {"zero", "cp_out"}:
        raise measure.MeasurementError(f"unexpected filter capacitors: {sorted(caps)}")

    # The varactors can serve as the filter's last capacitor, with no MIM on vtune
    caps.setdefault("vtune", 0.0)
    return caps


# Settling run, behavioural oscillator and divider

def settling_deck(fit, phase_error, tstop, session=False):
    tref = 1e-9
    params = dict(f0=fit["f0"], k1=fit["k1"], k2=fit["k2"], v0=fit["v0"], vt0=fit["vlock"],
                  cvtune=fit["cvtune"], tref=tref, tstop=tstop, tmax=SETTLE_TMAX,
                  phi0=-(tref + phase_error) / REF_PERIOD)
    body = (ROOT / "benches" / "loop_settle.cir").read_text()
    if session:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(("tran ", "wrdata ")))
    return spice.deck_text("settling run, behavioural oscillator", body, params)


SETTLE_NAMES = [f"v({w})" for w in SETTLE_WAVES]


def settling_errors(folder, vdd):
    """The settling deck's waves and its detector error at each reference edge."""
    data = spice.read_wrdata(Path(folder) / "settle.txt", SETTLE_NAMES)
    return data, detector_errors(data["time"], data["v(ref)"], data["v(fb)"], vdd)[1]


def settling_run(fit, vdd, phase_error=PHASE_STEP, tstop=SETTLE_STOP, name="settle"):
    folder = work_dir(name)
    spice.run(folder, name, settling_deck(fit, phase_error, tstop))
    return settling_errors(folder, vdd)


class SettlingSession:
    """The settling deck in one ngspice session, run in stretches until the bench stops it."""

    def __init__(self, fit, phase_error, name, vdd):
        self.folder = work_dir(name)
        self.vdd = vdd
        self.session = spice.Session(self.folder, name, settling_deck(fit, phase_error, SETTLE_LIMIT, session=True))
        self.stop = SETTLE_STOP
        self.session.command(f"stop when time > {self.stop:.4e}")
        self.session.command(f"tran 1p {SETTLE_LIMIT:.4e} 0 {SETTLE_TMAX:.4e}")

    def errors(self):
        self.session.command("wrdata settle.txt " + " ".join(SETTLE_NAMES))
        return settling_errors(self.folder, self.vdd)

    def extend(self):
        """Run one more stretch; False once the run has reached its limit."""
        if self.stop >= SETTLE_LIMIT * (1 - 1e-9):
            return False
        self.stop += SETTLE_SEGMENT
        self.session.command("delete all")
        if self.stop < SETTLE_LIMIT * (1 - 1e-9):
            self.session.command(f"stop when time > {self.stop:.4e}")
        self.session.command("resume")
        return True

    def close(self):
        self.session.close()


def tail_change(offsets, cycles=LOCK_CYCLES):
    """Change of the detector error over the last edges of a run."""
    offsets = np.asarray(offsets, dtype=float)
    if offsets.size < cycles or not np.all(np.isfinite(offsets[-cycles:])):
        raise measure.MeasurementError(f"{offsets.size} errors, fewer than the {cycles} edges to read")
    return float(offsets[-1] - offsets[-cycles])


def settled_error(fit, vdd, bias_ps):
    """The settling deck's error in lock: a run whose first edge meets the detector with no error."""
    _, offsets = settling_run(fit, vdd, phase_error=bias_ps * 1e-12, tstop=LOCK_STOP, name="settle_lock")
    settled = float(np.mean(offsets[-LOCK_CYCLES:]))
    change = tail_change(offsets)
    print(f"run started in lock: detector error {offsets[0]:.1f} ps at the first edge, {settled:.2f} ps "
          f"over the last {LOCK_CYCLES} edges, which move by {change:.2f} ps", flush=True)
    figure("settled_error_ps", settled)
    figure("settled_change_ps", change)
    return settled


def settle_to_lock(fit, vdd, phase_error=PHASE_STEP, name="settle", settled=None):
    """A phase step from the preset, run until its error has settled.

    The run stops at 0.7 us while a second run, started in lock, reads the error that the deck
    settles to (unless it is given). It then goes on in stretches of 0.1 us until the mean of its
    last 20 edges is within 1 ps of that error.
    """
    run = SettlingSession(fit, phase_error, name, vdd)
    try:
        data, offsets = run.errors()
        if settled is None:
            settled = settled_error(fit, vdd, phase_error * 1e12 - offsets[0])
        while abs(np.mean(offsets[-LOCK_CYCLES:]) - settled) > SETTLED_WITHIN_PS:
            print(f"{phase_error * 1e12:.0f} ps step at {run.stop * 1e6:.1f} us: "
                  f"{np.mean(offsets[-LOCK_CYCLES:]):.2f} ps over the last {LOCK_CYCLES} edges", flush=True)
            if not run.extend():
                raise measure.MeasurementError(f"the {phase_error * 1e12:.0f} ps step has not settled within "
                                               f"{SETTLE_LIMIT * 1e6:g} us")
            data, offsets = run.errors()
    finally:
        run.close()
    figure(f"{name}_stop_us", data["time"][-1] * 1e6)
    figure(f"{name}_change_ps", tail_change(offsets))
    return data, offsets, settled


def overshoot_pct(offsets, settled=0.0):
    """Largest swing past the settled error after a phase step, as a share of the starting error."""
    offsets = np.asarray(offsets, dtype=float) - settled
    if offsets.size < 2 or offsets[0] == 0 or not np.all(np.isfinite(offsets)):
        raise measure.MeasurementError("settling run gave no starting error to compare with")
    beyond = -np.sign(offsets[0]) * offsets[1:]
    return max(0.0, float(np.max(beyond))) / abs(offsets[0]) * 100


def overshoot_agreement(model_ps, transistor_ps, cycles=LOCK_CYCLES):
    """The model's overshoot on the step, and its distance in points from the transistors', each read
    past the mean error of its own last cycles."""
    def settled_overshoot(offsets):
        offsets = np.asarray(offsets, dtype=float)
        if offsets.size < cycles + 1:
            raise measure.MeasurementError(f"{offsets.size} errors, fewer than {cycles} settled cycles and a start")
        return overshoot_pct(offsets, float(np.mean(offsets[-cycles:])))
    model_pct = settled_overshoot(model_ps)
    return model_pct, abs(model_pct - settled_overshoot(transistor_ps))


def small_step_overshoot(fit, vdd, large_start_ps, settled):
    """Overshoot after a 50 ps step as the detector sees it, read against the deck's settled error.

    The imposed step is raised by the large run's difference between imposed and measured error,
    because the reference and feedback buffers see different edges and the detector has its own offset.
    """
    imposed = SMALL_STEP + PHASE_STEP - large_start_ps * 1e-12
    _, offsets = settling_run(fit, vdd, phase_error=imposed, tstop=SMALL_STOP, name="settle_small")
    print(f"50 ps step: detector error {offsets[0]:.1f} ps at the first edge, "
          f"{np.mean(offsets[-LOCK_CYCLES:]):.1f} ps over the last {LOCK_CYCLES} edges", flush=True)
    return overshoot_pct(offsets, settled)


def detector_errors(t, ref, fb, vdd):
    ref_edges = measure.crossings(t, ref, vdd / 2, "rise")
    fb_edges = measure.crossings(t, fb, vdd / 2, "rise")
    return ref_edges, measure.edge_offsets_ps(ref_edges, fb_edges)


# Reference cycles on transistors alone

def reference_pwl(edges, vdd, stop):
    """PWL text of a reference with 50 ps edges rising at the given times.

    Each pulse is high for 2.5 ns, or for half the time to the next edge where that is shorter:
    the divider's first period after power-up can be under 5 ns.
    """
    points = [(0.0, 0.0)]
    for edge, following in zip(edges, list(edges[1:]) + [np.inf]):
        high = min(2.5e-9, (following - edge) / 2)
        points += [(edge, 0.0), (edge + 50e-12, vdd), (edge + high, vdd), (edge + high + 50e-12, 0.0)]
    if points[-1][0] < stop:
        points.append((stop, 0.0))
    return " ".join(f"{t:.6e} {v:.4g}" for t, v in points)


CYCLES_NAMES = ["v(ref_in)", "v(xq.fb)", "v(xq.tank0)", "v(xq.tank2)", "i(vdd)", "v(xq.xlf.zero)",
                "v(xq.cp_out)", "v(xq.vtune)", "v(probe)"]
# a feedback edge this close to one period after the first stands for the grid it predicts
GRID_TOLERANCE = 10e-12


def ip_node(node):
    """A node of the oscillator bench by its name inside the IP."""
    return f"xq.{node}"


def cycles_deck(name, fit, edges, tstop, vdd, session=False):
    params = dict(vt0=fit["vlock"], tstop=tstop, tmax=3e-12, kick=3e-3, qp=1 / F_TARGET / 4)
    params.update(vco.band_bits(fit["band"]))
    body = (ROOT / "benches" / "loop_cycles.cir").read_text()

    # start the ring from the settled run nearest the lock point, as the fit's points were
    if vco.STARTS:
        state = vco.nearest_start(fit["vlock"], band=fit["band"])["state"]
        body = "".join(f".ic v({ip_node(node)})={value:.9g}\n" for node, value in sorted(state.items())) + body

    # a session runs the transient itself, a command at a time
    if session:
        body = "\n".join(line for line in body.splitlines() if not line.startswith(("tran ", "wrdata ")))
    body = body.replace("{ref_pwl}", reference_pwl(edges, vdd, tstop))
    return spice.deck_text("reference cycles on transistors", body, params,
                           ["netlists/qvco.spice", "netlists/divider.spice", "netlists/quadclock.spice"])


def cycles_data(folder):
    data = spice.read_wrdata(Path(folder) / "cycles.txt", CYCLES_NAMES)
    return {key: data[column] for key, column in zip(["time"] + CYCLES_WAVES, ["time"] + CYCLES_NAMES)}


def cycles_run(name, fit, edges, tstop, vdd):
    folder = work_dir(name)
    start = time.time()
    spice.run(folder, name, cycles_deck(name, fit, edges, tstop, vdd))
    print(f"# {name}: {time.time() - start:.0f} s, {tstop * 1e9:.1f} ns", flush=True)
    return cycles_data(folder)


def locked_run(name, fit, vdd, edges_after, tries=3):
    """A run on transistors whose reference edges meet the feedback edges, then follow edges_after.

    The divider leaves reset with an arbitrary count, so a short probe finds its first edge, which
    a reference edge meets with no error. The run itself stops after the second feedback edge to
    check it against the grid that the first predicts, and against the oscillator frequency,
    because the preset comes from the oscillator bench and not from this deck. It then resumes, or
    starts again with the grid or the tuning voltage corrected.
    """
    for attempt in range(tries):
        # the divider's first rising edge can come up to one reference period after the ring starts
        first = cycles_run(f"{name}_probe_a{attempt}", fit, [], PROBE_STOP, vdd)
        edges = feedback_edges(first, vdd)
        if len(edges) == 0:
            raise measure.MeasurementError(f"no feedback edge in the first {PROBE_STOP * 1e9:g} ns")
        delay = measure.crossings(first["time"], first["probe"], vdd / 2, "rise")[0] - 1e-9
        startup_edge = edges[0] - delay
        grid = startup_edge + REF_PERIOD
        reference = [startup_edge] + list(edges_after(grid))
        tstop = reference[-1] + 2e-9

        # stop once the second feedback edge is in
        label = f"{name}_a{attempt}"
        folder = work_dir(label)
        begin = time.time()
        session = spice.Session(folder, label, cycles_deck(label, fit, reference, tstop, vdd, session=True))
        check = edges[0] + 1.3 * REF_PERIOD
        session.command(f"stop when time > {check:.4e}")
        session.command(f"tran 3e-12 {tstop:.4e} 0 3e-12")
        session.command("wrdata cycles.txt " + " ".join(CYCLES_NAMES))
        second = cycles_data(folder)
        later = feedback_edges(second, vdd)
        later = later[later > edges[0] + 0.5 * REF_PERIOD]
        if len(later) == 0:
            session.close()
            raise measure.MeasurementError("no second feedback edge")
        osc = measure.frequency(second["time"], second["tank0"] - second["tank2"], 0.0,
                                later[0] - 2e-9, later[0])
        print(f"vtune {fit['vlock']:.4f} V: feedback edges {edges[0] * 1e9:.3f} and "
              f"{later[0] * 1e9:.3f} ns, reference buffer {delay * 1e12:.1f} ps, oscillator "
              f"{osc / 1e9:.4f} GHz before the count", flush=True)
        if abs(osc / F_TARGET - 1) < 1.5e-3:
            if abs(later[0] - edges[0] - REF_PERIOD) < GRID_TOLERANCE:
                session.command("delete all")
                session.command("resume")
                session.command("wrdata cycles.txt " + " ".join(CYCLES_NAMES))
                session.close()
                print(f"# {label}: {time.time() - begin:.0f} s, {tstop * 1e9:.1f} ns", flush=True)
                return cycles_data(folder)

            # a first divider period away from the reference period moves the grid
            session.close()
            grid = later[0] - delay
            reference = [startup_edge] + list(edges_after(grid))
            return cycles_run(name, fit, reference, reference[-1] + 2e-9, vdd)
        session.close()
        slope = fit["k1"] + 2 * fit["k2"] * (fit["vlock"] - fit["v0"])
        fit["vlock"] = float(np.clip(fit["vlock"] + (F_TARGET - osc) / slope, 0.2, 1.0))
    raise measure.MeasurementError(f"oscillator not preset within 0.15 % after {tries} tries")


def filter_charge(data, caps, before, after, span=0.4e-9):
    """Charge the pump put on the filter between two quiet windows."""
    t = data["time"]
    first = (t >= before - span) & (t <= before)
    second = (t >= after) & (t <= after + span)
    if not first.any() or not second.any() or after <= before:
        raise measure.MeasurementError("filter charge windows hold no samples")
    total = 0.0
    for node, cap in caps.items():
        wave = np.asarray(data[node], dtype=float)
        if wave.shape != t.shape or not np.all(np.isfinite(wave)):
            raise measure.MeasurementError(f"filter node {node} is missing samples")
        total += cap * (np.mean(wave[second]) - np.mean(wave[first]))
    return total


def feedback_edges(data, vdd):
    return measure.crossings(data["time"], data["fb"], vdd / 2, "rise")


def transistor_cycles(fit, vdd):
    """Ten reference cycles on transistors, started in lock with a small lead, then a lag."""
    def edges_after(grid):
        edges = [grid - SMALL_ERROR + k * REF_PERIOD for k in range(COUNT_CYCLES)]
        return edges + [grid + COUNT_CYCLES * REF_PERIOD + 3 * SMALL_ERROR]
    data = locked_run("cycles", fit, vdd, edges_after)

    # the last edge comes late, so its pump pulse answers a lag
    t = data["time"]
    ref_edges = measure.crossings(t, data["ref"], vdd / 2, "rise")[1:]
    if len(ref_edges) != COUNT_CYCLES + 1:
        raise measure.MeasurementError(f"{len(ref_edges)} reference edges, expected {COUNT_CYCLES + 1}")
    osc_edges = measure.crossings(t, data["tank0"] - data["tank2"], 0.0, "rise")
    offsets = measure.edge_offsets_ps(ref_edges, feedback_edges(data, vdd))

    # Count between the feedback edges that meet the reference edges: an oscillator edge near a
    # reference edge would otherwise move between cycles as the loop pulls the phase.
    met = ref_edges[:COUNT_CYCLES + 1] + offsets[:COUNT_CYCLES + 1] * 1e-12
    counts = measure.period_counts(met, osc_edges)
    print(f"counts {counts.tolist()}", flush=True)
    print(f"detector errors (ps) {np.round(offsets, 1).tolist()}", flush=True)

    caps = filter_capacitance()
    caps["vtune"] += fit["cvtune"]
    lead = filter_charge(data, caps, ref_edges[0] - 0.3e-9, ref_edges[0] + 1.2e-9)
    lag = filter_charge(data, caps, ref_edges[-1] - 0.3e-9, ref_edges[-1] + 1.2e-9)
    print(f"pump charge after the lead {lead * 1e15:.2f} fC, after the lag {lag * 1e15:.2f} fC", flush=True)

    power = measure.mean_power_w(t, data["idd"], vdd, ref_edges[COUNT_CYCLES - 6], ref_edges[COUNT_CYCLES - 1])
    count_error = int(measure.worst_magnitude(counts - 32))
    correct = int(offsets[0] > 0 > offsets[-1] and lead > 0 > lag)
    return count_error, correct, power, data


# Benches

def blocks():
    table = vco.main(["tune", "cap"])
    loopgain.main(table)
    values = model.blocks(table, varactor_loads)
    noise.estimate(table, values)
    figure("cpu_minutes", child_cpu_minutes())


def settled_preset(band):
    """The preset band's gain and the loop, and the swing at both ends of the range, from settled runs.

    Returns the preset band's settled frequencies at the fit points.
    """
    print(f"band {band} at {', '.join(str(v) for v in FIT_POINTS)} V and the range's ends, "
          f"{vco.SETTLE_STOP * 1e9:.0f} ns each, read from {vco.SETTLE_FROM * 1e9:.0f} ns", flush=True)
    runs = [vco.settle_at(band, vt) for vt in FIT_POINTS] + [vco.settle_at(0, 0.3), vco.settle_at(15, 0.85)]
    freqs = np.array([run["freq"] for run in runs[:3]])
    slopes = loopgain.gains(freqs)
    figure("preset_band", band)
    print("settled gain " + ", ".join(f"{k / 1e6:.0f}" for k in slopes) + " MHz/V", flush=True)
    loopgain.open_loop(band, slopes)

    amplitudes = []
    for run in runs:
        values = vco.tank_amplitudes(run["data"], vco.SETTLE_FROM, vco.SETTLE_STOP)
        print(f"band {run['band']} vtune {run['vt']:.3f} V: swing " + ", ".join(f"{a:.4f}" for a in values)
              + " V", flush=True)
        amplitudes += values
    figure("tank_amplitude_min_v", min(amplitudes))
    figure("tank_amplitude_max_v", max(amplitudes))
    ratios = vco.swing_ratios(runs[1]["data"], vco.SETTLE_FROM, vco.SETTLE_STOP)
    figure("swing_ratio_min", min(ratios))
    figure("swing_ratio_max", max(ratios))
    return freqs


def settled_fit(fit):
    """The preset from the walk, its curve and lock point replaced by the band's settled runs."""
    freqs = settled_preset(fit["band"])
    for vt, settled_f, short_f in zip(FIT_POINTS, freqs, fit["curve"]):
        print(f"band {fit['band']} vtune {vt:.3f} V: {settled_f / 1e9:.4f} GHz settled, {short_f / 1e9:.4f} GHz "
              f"from the walk", flush=True)
    vlock = loopgain.lock_point(freqs, F_TARGET, FIT_POINTS)
    if vlock is None:
        raise measure.MeasurementError(f"band {fit['band']} does not reach {F_TARGET / 1e9} GHz once settled")
    k2, k1, f0 = loopgain.quadratic(freqs, FIT_POINTS)
    return dict(fit, f0=f0, k1=k1, k2=k2, vlock=vlock, curve=freqs)


def settled():
    """The settled runs of the loop bench alone, for the crossings."""
    print("preset band by the loop bench's walk, short runs from a settled run of band 8", flush=True)
    fit, _ = fit_preset_band()
    settled_fit(fit)
    figure("cpu_minutes", child_cpu_minutes())


def loop():
    vdd = float(spice.corner_value("vdd"))
    print("preset band by the band search's rule, short runs from a settled run of band 8", flush=True)
    fit, curves = fit_preset_band()
    fit = settled_fit(fit)
    curves[fit["band"]] = fit["curve"]
    fit["cvtune"] = vtune_load(fit)
    print(f"preset band {fit['band']}, vtune {fit['vlock']:.4f} V, "
          f"gain {fit['k1'] / 1e6:.1f} MHz/V at {fit['v0']} V from its settled runs, "
          f"varactor load {fit['cvtune'] * 1e15:.0f} fF", flush=True)

    print("settling run (detector, pump and filter on transistors, oscillator and divider "
          "behavioural) and ten reference cycles on transistors, started in lock", flush=True)
    data, offsets, settled = settle_to_lock(fit, vdd)
    count_error, correct, power, _ = transistor_cycles(dict(fit), vdd)
    figure("lock_error_ps", measure.worst_magnitude(offsets[-LOCK_CYCLES:]))
    figure("settle_start_error_ps", offsets[0])
    figure("settle_overshoot_pct", overshoot_pct(offsets))
    print(f"both steps against the error of the run started in lock ({settled:.2f} ps)", flush=True)
    figure("settle_overshoot_settled_pct", overshoot_pct(offsets, settled))
    figure("settle_overshoot_small_pct", small_step_overshoot(fit, vdd, offsets[0], settled))
    figure("count_error", count_error)
    figure("correction_sign", correct)
    figure("power_mw", power * 1e3)

    print("model step comparison: the preset band's neighbours, then the model on the same step", flush=True)
    # the neighbours are usually among the bands that the preset search has run already
    neighbour_curve = walked_curve(curves)
    model_ps, difference = model.loop_comparison(fit, neighbour_curve, offsets, PHASE_STEP * 1e12)
    figure("model_error_pct", difference)
    model_overshoot, points = overshoot_agreement(model_ps, offsets)
    figure("model_overshoot_pct", model_overshoot)
    figure("overshoot_agreement_pts", points)
    figure("cpu_minutes", child_cpu_minutes())


def relock():
    """The preset band and its neighbours, and the model's relock after a granted band step."""
    print("preset band and its neighbours from 10 ns runs, the loop bench's walk", flush=True)
    fit, curves = fit_preset_band()
    fit["cvtune"] = vtune_load(fit)
    print(f"preset band {fit['band']}, vtune {fit['vlock']:.4f} V, "
          f"varactor load {fit['cvtune'] * 1e15:.0f} fF", flush=True)

    neighbour_curve = walked_curve(curves)
    relock_us, distance = model.preset_relock(fit, neighbour_curve)
    print("figures below come from the real-number model", flush=True)
    figure("preset_band", fit["band"])
    figure("relock_us", relock_us)
    figure("relock_vtune_error_pct", abs(distance))
    figure("cpu_minutes", child_cpu_minutes())


def committed_fit(path=model.TYPICAL):
    """Preset band and its quadratic from the committed typical fit, by the band search's rule."""
    values = model.read_params(path)
    try:
        knots = [values[f"vtune_knot_{k}"] for k in range(int(values["vtune_knots"]))]
        bands = range(int(values["band_first"]), int(values["band_last"]) + 1)
        columns = [knots.index(vt) for vt in FIT_POINTS]
        curves = {band: [values[f"f_hz_b{band}_k{k}"] for k in columns] for band in bands}
    except (KeyError, ValueError) as error:
        raise measure.MeasurementError(f"{path} holds no tuning table at {FIT_POINTS} V: {error}")
    band, vlock = loopgain.preset_band(curves, F_TARGET)
    k2, k1, f0 = loopgain.quadratic(curves[band], FIT_POINTS)
    return dict(band=band, f0=f0, k1=k1, k2=k2, v0=FIT_POINTS[1], vlock=vlock, curve=curves[band])


def settle():
    """The settling run alone at typical, preset from the committed typical fit."""
    vdd = float(spice.corner_value("vdd"))
    fit = committed_fit()
    fit["cvtune"] = vtune_load(fit)
    print(f"preset band {fit['band']}, vtune {fit['vlock']:.4f} V, gain {fit['k1'] / 1e6:.1f} MHz/V at "
          f"{fit['v0']} V, from {model.TYPICAL.name}", flush=True)
    data, offsets, settled = settle_to_lock(fit, vdd)
    figure("lock_error_ps", measure.worst_magnitude(offsets[-LOCK_CYCLES:]))
    figure("settle_start_error_ps", offsets[0])
    figure("settle_overshoot_pct", overshoot_pct(offsets))
    figure("settle_overshoot_settled_pct", overshoot_pct(offsets, settled))
    figure("cpu_minutes", child_cpu_minutes())


def settle_both():
    """The 500 ps step as a lag and as a lead from the loop bench's settled preset, each run until settled."""
    vdd = float(spice.corner_value("vdd"))
    fit, _ = fit_preset_band()
    fit = settled_fit(fit)
    fit["cvtune"] = vtune_load(fit)
    _, lag, settled = settle_to_lock(fit, vdd)
    _, lead, _ = settle_to_lock(fit, vdd, -PHASE_STEP, "settle_lead", settled)
    figure("lag_start_error_ps", lag[0])
    figure("lead_start_error_ps", lead[0])
    lag_pct, lead_pct = overshoot_pct(lag, settled), overshoot_pct(lead, settled)
    figure("lag_overshoot_pct", lag_pct)
    figure("lead_overshoot_pct", lead_pct)
    figure("lead_lag_difference_pts", lead_pct - lag_pct)

    # compare the two answers edge by edge, each as the distance from the settled error
    count = min(lag.size, lead.size)
    mirrored = (lag[:count] - settled) + (lead[:count] - settled)
    figure("lead_lag_largest_sum_ps", measure.worst_magnitude(mirrored))
    figure("cpu_minutes", child_cpu_minutes())


def loop_full():
    """The whole transistor deck from the 500 ps phase error until it settles."""
    vdd = float(spice.corner_value("vdd"))
    fit, curves = fit_preset_band()
    start_cpu = child_cpu_minutes()
    cycles = int(SETTLE_STOP / REF_PERIOD)
    data = locked_run("full", fit, vdd,
                      lambda grid: [grid - PHASE_STEP + k * REF_PERIOD for k in range(cycles)])
    figure("full_cpu_minutes", child_cpu_minutes() - start_cpu)
    full_figures(fit, curves, data, vdd)


def full_figures(fit, curves, data, vdd):
    """Lock error and overshoot of the whole-deck run, and the model on the same step."""
    # the first reference edge meets the divider's first edge, the step starts at the second
    _, offsets = detector_errors(data["time"], data["ref"], data["fb"], vdd)
    offsets = offsets[1:]
    figure("full_lock_error_ps", measure.worst_magnitude(offsets[-LOCK_CYCLES:]))
    figure("full_start_error_ps", offsets[0])
    figure("full_overshoot_pct", overshoot_pct(offsets))
    fit["cvtune"] = vtune_load(fit)

    neighbour_curve = walked_curve(curves)
    model_ps, difference = model.loop_comparison(fit, neighbour_curve, offsets, PHASE_STEP * 1e12)
    figure("full_model_error_pct", difference)
    figure("full_model_overshoot_pct", overshoot_pct(model_ps))


if __name__ == "__main__":
    commands = {"blocks": blocks, "settled": settled, "loop": loop, "relock": relock, "settle": settle,
                "settle-both": settle_both, "loop-full": loop_full}
    if len(sys.argv) != 2 or sys.argv[1] not in commands:
        sys.exit(f"usage: characterise.py {{{','.join(commands)}}}")
    try:
        commands[sys.argv[1]]()
    except (spice.SimulationError, measure.MeasurementError) as error:
        print(f"failed: {error}", file=sys.stderr)
        sys.exit(1)

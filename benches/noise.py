"""Oscillator sensitivity and device noise runs"""

import os
import re
import resource
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "models"))
import jitter
import loopgain
import measure
import model
import pump
import spice
import vco

ROOT = spice.ROOT
F_TARGET = 6.4e9
REF_PERIOD = 5e-9

# charge kicks, each three periods and a twentieth after the one before
PHASES = 20
SPACING_PERIODS = 3
# 20 fC is about 8 % of a tank's charge swing, so the ring stays linear, and its largest step
# is some 20 times the 0.5 mrad that two unkicked runs drift apart by
KICK_CHARGE = 20e-15
KICK_RISE = 2e-12
KICK_WIDTH = 10e-12
FIRST_KICK = 2.5e-9
SETTLE = 0.28e-9

# injection nodes of cell 0, by the cell's own pin names
NODES = {"a": "tank0", "b": "xvco.end0", "tail": "xvco.s02"}
PINS = {"vdd": "vddo", "a": "tank0", "b": "xvco.end0", "tail": "xvco.s02", "vtail": "vtail"}
GROUND_PINS = ("vss",)
CELLS = 4

# offsets of the estimate, and .noise points up past the carrier
NOISE_START, NOISE_STOP, PER_DECADE = 1e4, 1e10, 5
OFFSETS = np.logspace(4, 8, 4 * PER_DECADE + 1)

# early and late cycles of the pump bench's deck
EARLY_CYCLE, LATE_CYCLE = 5e-9, 10e-9


def figure(name, value):
    print(f"{name} = {value:.6g}", flush=True)


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "work" / "noise"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def child_cpu_minutes():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return (usage.ru_utime + usage.ru_stime) / 60


def checked(function, *args, **kwargs):
    try:
        return function(*args, **kwargs)
    except jitter.EstimateError as error:
        raise measure.MeasurementError(str(error)) from None


# Cell devices

def cell_lines(name="colpitts_cell"):
    """Lines of one leaf subcircuit from the corner's netlist, or from the xschem build."""
    candidates = [Path(os.environ["SIGNOFF_NETLIST"])] if os.environ.get("SIGNOFF_NETLIST") else []
    candidates.append(ROOT / "build" / "xschem" / f"{name}.spice")
    for path in candidates:
        if not path.exists():
            continue
        texts = [path.read_text()]
        texts += [Path(item).read_text() for item in re.findall(r'^\.include\s+"([^"]+)"', texts[0], re.M)
                  if Path(item).exists()]
        for text in texts:
            match = re.search(rf"^\.subckt\s+{name}\s+(.*?)^\.ends", text, re.M | re.S | re.I)
            if match:
                return match.group(1).splitlines()
    raise measure.MeasurementError(f"no {name} subcircuit in the corner netlist or the xschem build")


def noisy_devices(lines):
    """Transistors whose channel touches an injection node, as (name, nets, model and sizes)."""
    devices = []
    for line in lines:
        words = line.split()
        if len(words) < 6 or not words[0].upper().startswith("XM") or "mos" not in words[5]:
            continue
        drain, gate, source, bulk = words[1:5]
        if drain != source and {drain, source} & set(NODES):
            devices.append(dict(name=words[0], nets=dict(d=drain, g=gate, s=source, b=bulk),
                                model=" ".join(words[5:])))
    if not devices:
        raise measure.MeasurementError("no transistor of the cell touches a tank, coil end or tail node")
    return devices


def vector(net):
    if net in GROUND_PINS:
        return None
    return f"v({PINS[net]})" if net in PINS else f"v(xvco.xcell0.{net})"


# Kick runs

def kick_times(reference):
    """Kick starts placed on the reference run's own periods, and its mean period."""
    t, tank = reference["time"], reference["v(tank0)"]
    edges = checked(jitter.rising_crossings, t, tank, checked(jitter.mid_level, t, tank))
    edges = edges[edges >= FIRST_KICK]
    count = SPACING_PERIODS * PHASES + 2
    if edges.size < count:
        raise measure.MeasurementError(f"the reference run has {edges.size} periods after the first kick, "
                                       f"{count} needed")
    period = float(np.mean(np.diff(edges[:count])))
    index = SPACING_PERIODS * np.arange(PHASES)
    centres = edges[index] + np.arange(PHASES) / PHASES * (edges[index + 1] - edges[index])
    return centres - KICK_WIDTH / 2, period


def kicked_run(name, band, vt, tstop, waves, node=None, kicks=()):
    """The oscillator deck with extra charge kicks into one node, writing the given vectors."""
    params = vco.deck_params(band, vt, tstop)
    body = (ROOT / "benches" / "vco_tran.cir").read_text()
    if node is not None:
        level = KICK_CHARGE / (KICK_WIDTH - KICK_RISE)
        points = ["0 0"] + [f"{t:.6e} 0 {t + KICK_RISE:.6e} {level:.6g} {t + KICK_WIDTH - KICK_RISE:.6e} "
                            f"{level:.6g} {t + KICK_WIDTH:.6e} 0" for t in kicks]
        body = body.replace(".csparam tstep", f"iisf 0 {node} pwl({' '.join(points)})\n\n.csparam tstep")
    body = re.sub(r"^wrdata .*$", "wrdata out.txt " + " ".join(waves), body, flags=re.M)
    folder = vco.work_dir(name)
    spice.run(folder, name, spice.deck_text(f"oscillator sensitivity {name}", body, params,
                                            ["netlists/qvco.spice"]))
    return spice.read_wrdata(folder / "out.txt", waves)


def sensitivity(band, vt, waves):
    """Reference run, one kicked run for each node, and the phase step of every kick."""
    nominal = 1 / F_TARGET
    tstop = FIRST_KICK + 1.1 * (SPACING_PERIODS * PHASES + 3) * nominal
    tanks = [f"v(tank{k})" for k in range(4)]
    reference = kicked_run("isf_reference", band, vt, tstop, waves)
    kicks, period = kick_times(reference)
    centres = kicks + KICK_WIDTH / 2
    theta = checked(jitter.kick_phases, reference["time"], reference["v(tank0)"], centres)
    steps = {}
    for key, node in NODES.items():
        data = kicked_run(f"isf_{key}", band, vt, centres[-1] + (SPACING_PERIODS + 0.5) * period, tanks, node,
                          kicks)
        steps[key] = checked(jitter.kick_steps, reference["time"], [reference[w] for w in tanks],
                             data["time"], [data[w] for w in tanks], centres, period, SETTLE)
    return reference, theta, steps, period


# Device noise at the cycle's bias points

def bias_points(reference, count=PHASES):
    """Sample times over one period of tank 0 from a rising crossing in the middle of the run."""
    t = reference["time"]
    tank = reference["v(tank0)"]
    edges = checked(jitter.rising_crossings, t, tank, checked(jitter.mid_level, t, tank))
    edges = edges[edges >= t[-1] / 2]
    if edges.size < 2:
        raise measure.MeasurementError("the reference run has no full period in its second half")
    start, stop = edges[0], edges[1]
    grid = 2 * np.pi * np.arange(count) / count
    return grid, start + grid / (2 * np.pi) * (stop - start)


def device_noise(devices, reference, times):
    """Drain current noise (A^2/Hz) of each device at each bias point, over the .noise points."""
    elements, control = ["vnz nz 0 dc 0 ac 1", "rnz nz 0 1k"], ["set num_threads=1"]
    for k, device in enumerate(devices):
        nets = device["nets"]
        for pin in "dgsb":
            elements.append(f"v{pin}{k} {pin}{k} 0 dc 0")
        elements += [f"x{k} dm{k} g{k} s{k} b{k} {device['model']}", f"vm{k} d{k} dm{k} 0",
                     f"h{k} o{k} 0 vm{k} 1"]
    plot = 0
    for j, when in enumerate(times):
        for k, device in enumerate(devices):
            for pin in "dgsb":
                name = vector(device["nets"][pin])
                value = 0.0 if name is None else float(np.interp(when, reference["time"], reference[name]))
                control.append(f"alter v{pin}{k} dc={value:.6f}")
        for k in range(len(devices)):
            plot += 2
            control += [f"noise v(o{k}) vnz dec {PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                        f"setplot noise{plot - 1}", f"wrdata p{j}_d{k}.txt onoise_spectrum"]
    body = "\n".join(elements) + "\n.control\n" + "\n".join(control) + "\n.endc\n"
    folder = work_dir("device_noise")
    spice.run(folder, "device_noise", spice.deck_text("cell device noise at the cycle's bias points", body))
    spectra = np.zeros((len(devices), len(times), int(round(np.log10(NOISE_STOP / NOISE_START) * PER_DECADE)) + 1))
    freq = None
    for j in range(len(times)):
        for k in range(len(devices)):
            data = spice.read_wrdata(folder / f"p{j}_d{k}.txt", ["density"])
            if data["density"].size != spectra.shape[2]:
                raise measure.MeasurementError(f"noise point {j} of {devices[k]['name']} has "
                                               f"{data['density'].size} frequencies")
            spectra[k, j] = data["density"] ** 2
            freq = data["time"]
    return freq, spectra


def pump_noise():
    """Output current noise (A^2/Hz) of the pump with UP and DN both on, into 0.575 V."""
    body = (ROOT / "benches" / "loop_pump_dc.cir").read_text().split(".control")[0]
    body += "\n".join(["hsense sense 0 vmeter 1", "vnz nz 0 dc 0 ac 1", "rnz nz 0 1k", ".control",
                       "set num_threads=1", "alter vdn dc=$&supply", "alter vdnb dc=0",
                       f"noise v(sense) vnz dec {PER_DECADE} {NOISE_START:g} {NOISE_STOP:g}",
                       "setplot noise1", "wrdata pump.txt onoise_spectrum", ".endc", ""])
    folder = work_dir("pump_noise")
    spice.run(folder, "pump_noise", spice.deck_text("pump noise with both switches on", body))
    data = spice.read_wrdata(folder / "pump.txt", ["density"])
    return data["time"], data["density"] ** 2


def at(freq, values, where):
    """Values on the .noise points, taken at the given frequencies (straight lines in log-log)."""
    return np.exp(np.interp(np.log(where), np.log(freq), np.log(np.maximum(values, 1e-300))))


# Estimate

def oscillator_sources(devices, freq, spectra, theta, steps, carrier, grid, temp_c):
    """Each device's sensitivity and densities on the grid, and the coil's loss."""
    h = {key: checked(jitter.resample, theta, steps[key] / KICK_CHARGE, grid) for key in NODES}
    zero = np.zeros(grid.size)
    sources = {}
    for k, device in enumerate(devices):
        nets = device["nets"]

        # channel noise takes charge from the drain node and gives it to the source node
        sensitivity = h.get(nets["s"], zero) - h.get(nets["d"], zero)
        white = np.array([at(freq, spectra[k, j], [carrier])[0] for j in range(grid.size)])
        flicker = np.array([np.clip(at(freq, spectra[k, j], OFFSETS) - white[j], 0, None)
                            for j in range(grid.size)])
        sources[device["name"]] = dict(h=sensitivity, white=white, flicker=flicker, count=CELLS)

    # the coil's series loss as its Norton current across the two ends
    inductance, quality = coil_values()
    resistance = 2 * np.pi * F_TARGET * inductance / quality
    density = 4 * jitter.BOLTZMANN * (temp_c + 273.15) * resistance / (2 * np.pi * carrier * inductance) ** 2
    sources["coil"] = dict(h=h["b"] - h["a"], white=np.full(grid.size, density), count=CELLS)
    return sources


def coil_values():
    text = (ROOT / "models" / "coil.spice").read_text()
    match = re.search(r"^\.subckt\s+coil\s+.*\bl=([0-9.]+)n\b", text, re.M)
    if not match:
        raise measure.MeasurementError("models/coil.spice gives no inductance")
    return float(match.group(1)) * 1e-9, float(spice.corner_value("coil_q"))


def lock_gain(table):
    band, vlock = loopgain.preset_band(table)
    k2, k1, _ = loopgain.quadratic(table[band])
    return band, vlock, k1 + 2 * k2 * (vlock - loopgain.POINTS[1])


def spur(table, loop):
    """Reference spur from the pump bench's held cycles at each vtune, with the gain at that point."""
    band, _, _ = lock_gain(table)
    slopes = loopgain.gains(table[band])
    wave = spice.read_wrdata(pump.WORK / "tran" / "out.txt", pump.TRAN_SIGNALS)
    network = checked(jitter.filter_network, [1 / REF_PERIOD], loop["r1"], loop["c1"], loop["c2"], loop["r3"],
                      loop["c3"])
    spurs = {}
    for index, vt in enumerate(pump.VTUNE.values(), start=1):
        current = checked(jitter.lock_current, wave["time"], wave[f"i(vhold{index})"], EARLY_CYCLE, LATE_CYCLE,
                          REF_PERIOD)
        ripple = abs(current * network["pump"][0])
        spurs[vt] = checked(jitter.fm_spur_dbc, ripple, slopes[index - 1])
        print(f"vtune {vt} V: pump current at 200 MHz {abs(current) * 1e6:.2f} uA, ripple {ripple * 1e3:.3f} mV "
              f"peak, gain {slopes[index - 1] / 1e6:.0f} MHz/V, spur {spurs[vt]:.1f} dBc", flush=True)
    return checked(jitter.worst_spur, spurs)


def estimate(table, values):
    """The blocks bench's jitter and spur part."""
    start = child_cpu_minutes()
    temp_c = float(spice.corner_value("temp"))
    band, vlock, gain = lock_gain(table)
    carrier = F_TARGET
    loop = dict(r1=values["lf_r1_ohm"], c1=values["lf_c1_f"], c2=values["lf_c2_f"], r3=values["lf_r3_ohm"],
                c3=values["lf_c3_f"] + model.varactor_load(values, vlock, temp_c))
    current = (values["pump_up_a"] + values["pump_dn_a"]) / 2
    print(f"jitter and spur, {jitter.LABEL}: band {band} at its lock point {vlock:.3f} V, "
          f"gain {gain / 1e6:.0f} MHz/V, pump {current * 1e6:.0f} uA", flush=True)

    print(f"charge kicks of {KICK_CHARGE * 1e15:g} fC at {PHASES} phases into "
          + ", ".join(NODES.values()) + ", against an unkicked reference run", flush=True)
    devices = noisy_devices(cell_lines())
    waves = [f"v(tank{k})" for k in range(4)]
    waves += sorted({vector(net) for device in devices for net in device["nets"].values()
                     if vector(net) is not None} - set(waves))
    reference, theta, steps, period = sensitivity(band, vlock, waves)
    print(f"reference run: {1 / period / 1e9:.4f} GHz", flush=True)
    amplitude = measure.amplitude(reference["time"], reference["v(tank0)"], FIRST_KICK, None)
    inductance, _ = coil_values()
    qmax = amplitude * 2 / ((2 * np.pi * carrier) ** 2 * inductance)
    for key, node in NODES.items():
        gammas = checked(jitter.isf_figures, theta, steps[key], KICK_CHARGE, qmax)
        print(f"{node}: steps " + " ".join(f"{1e3 * s:.2f}" for s in steps[key]) + " mrad", flush=True)
        figure(f"isf_{key}_gamma_rms", gammas["gamma_rms"])
        figure(f"isf_{key}_gamma_dc", gammas["gamma_dc"])

    print(f"device noise at {PHASES} bias points over the cycle: "
          + ", ".join(device["name"] for device in devices) + f", times {CELLS} cells, and the coil", flush=True)
    grid, times = bias_points(reference)
    freq, spectra = device_noise(devices, reference, times)
    sources = oscillator_sources(devices, freq, spectra, theta, steps, carrier, grid, temp_c)
    free, parts = checked(jitter.oscillator_phase_noise, OFFSETS, sources)
    for name, part in parts.items():
        print(f"oscillator {name}: {jitter.dbc(at(OFFSETS, part, [1e6]))[0]:.1f} dBc/Hz at 1 MHz", flush=True)

    pump_freq, pump_density = pump_noise()
    duty = values["pfd_overlap_s"] / REF_PERIOD
    white = at(pump_freq, pump_density, [1e9])[0]
    gated = checked(jitter.gated_noise, white, at(pump_freq, pump_density, OFFSETS), duty)
    print(f"pump noise {np.sqrt(white) * 1e12:.2f} pA/rtHz with both switches on, on for {duty * 100:.1f} % "
          "of each cycle", flush=True)

    contributions = checked(jitter.loop_contributions, OFFSETS, loop, free, gain, temp_c, gated, current)
    total = sum(contributions.values())
    rms = checked(jitter.integrated_jitter, OFFSETS, total, carrier)
    write_table(work_dir("jitter") / "phase_noise.txt", free, contributions, total)

    print(f"figures below are a model {jitter.LABEL}", flush=True)
    figure("pn_free_1mhz_dbc", jitter.dbc(at(OFFSETS, free, [1e6]))[0])
    figure("pn_locked_1mhz_dbc", jitter.dbc(at(OFFSETS, total, [1e6]))[0])
    for name, part in contributions.items():
        share = checked(jitter.integrated_jitter, OFFSETS, part, carrier) ** 2 / rms ** 2
        figure(f"jitter_share_{name}_pct", share * 100)
    figure("jitter_rms_ps", rms * 1e12)

    point, worst = spur(table, loop)
    print(f"worst spur at vtune {point} V", flush=True)
    figure("spur_dbc", worst)
    figure("jitter_cpu_minutes", child_cpu_minutes() - start)


def write_table(path, free, contributions, total):
    path.parent.mkdir(parents=True, exist_ok=True)
    names = ["free_running"] + list(contributions) + ["total"]
    columns = [free] + list(contributions.values()) + [total]
    lines = [f"# phase noise L(f) in dBc/Hz, {jitter.LABEL}", "offset_hz " + " ".join(names)]
    for index, offset in enumerate(OFFSETS):
        lines.append(f"{offset:.6e} " + " ".join(f"{jitter.dbc(column[index]):.3f}" for column in columns))
    path.write_text("\n".join(lines) + "\n")
    print(f"wrote the phase noise table to {path}", flush=True)

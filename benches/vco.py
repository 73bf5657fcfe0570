#!/usr/bin/env python3
"""Oscillator testbenches"""

import os
import re
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure
import spice

# bias cell outputs at typical, for decks that hold the oscillator biases fixed
BIAS = dict(vtail=0.424, vbn=0.731, vvar=1.05, vring=1.0)
TUNE_POINTS = (0.3, 0.575, 0.85)
PERIOD = 1 / 6.4e9
WAVES = ["tank0", "tank1", "tank2", "tank3", "end0", "end1", "end2", "end3", "s02", "s13", "idd"]
# channel currents of cell 0's coupler, MPC into end A and MNC out of end B
COUPLER = ["@n.xvco.xcell0.xmpc.nsg13_lv_pmos[ids]", "@n.xvco.xcell0.xmnc.nsg13_lv_nmos[ids]"]
COIL_L = 2e-9
COIL_F = 6.4e9
KICK = 3e-3
# 50 steps a period at 6.4 GHz; trapezoidal integration reads an LC ring (wh)^2/12 = 0.13 % low
STEP = 3.125e-12
# supply step of the pushing run, on the oscillator, its bias and the band drivers alike
PUSH_STEP = 0.05

# A cold start leaves the amplitude loop, the varactor bias and the coupling nodes moving for about
# 40 ns, so one long run a tuning voltage and temperature gives the mean node voltages that every
# other band's short run then starts from.
SETTLE_STOP = 40e-9
SETTLE_FROM = 36e-9
SHORT_STOP = 4.5e-9
SHORT_FROM = 3e-9
# band of the settled runs, mid range, because a short run reads further from a long run of its own
# band the further its band lies from the start's (about 0.006 % a band)
SETTLE_BAND = 8
# Supplies and band lines are driven. The bank's nodes belong to another band, and the bias cell's
# internal nodes are left to its own operating point. End B is left free because holding both ends
# of a coil drives the difference of two means through its DC path.
DRIVEN = {"vdd", "vddo", "en", "vtune", "band0", "band1", "band2", "band3"}
FREE = re.compile(r"^(xvco\.xbank\.|xbias\.|iref|ref_)|\.xcoil|\.end\d|\.(\d+|dt)$|#")


def work_dir(name):
    base = os.environ.get("SIGNOFF_DIR") or spice.ROOT / "build" / "work" / "vco"
    return Path(base) / os.environ.get("SIGNOFF_CORNER", "typ") / name


def band_bits(band):
    return {f"bit{bit}": (band >> bit) & 1 for bit in range(4)}


def kicks(pattern):
    """Delays and signs of the four tank kicks for a start pattern."""
    if pattern == "+90":
        steps, signs = [0, 1, 2, 3], [1, 1, 1, 1]
    elif pattern == "-90":
        steps, signs = [0, 3, 2, 1], [1, 1, 1, 1]
    elif pattern == "antiphase":
        steps, signs = [0, 0, 0, 0], [1, -1, 1, -1]
    elif pattern == "pairs":
        steps, signs = [0, 0, 0, 0], [1, 1, -1, -1]
    elif pattern == "+90late":
        steps, signs = [0, 1 + 1 / 3, 2, 3 + 1 / 3], [1, 1, 1, 1]
    else:
        steps, signs = [0, 0, 0, 0], [0, 0, 0, 0]
    params = {}
    for tank in range(4):
        params[f"delay{tank}"] = 1e-12 + steps[tank] * PERIOD / 4
        params[f"sign{tank}"] = signs[tank]
    return params


def deck_params(band, vt, tstop, pattern="+90", supply_ramp=0, tail_ramp=0, kick=KICK, supply_step=0):
    """Parameters of the oscillator deck for one band, tuning voltage and start."""
    params = dict(BIAS, vt=vt, tstep=STEP, tstop=tstop, tstore=0, tramp=2e-9, kick=kick,
                  supply_ramp=supply_ramp, tail_ramp=tail_ramp, supply_step=supply_step)
    params.update(band_bits(band))
    params.update(kicks(pattern))
    return params


def transient(name, band, vt, tstop, pattern="+90", supply_ramp=0, tail_ramp=0, temp=None, kick=KICK,
               supply_step=0, state=None, keep_from=None):
    """One oscillator run. A state holds its nodes at those voltages for the operating point; keep_from
    stores only the time after it and writes every node to state.raw as well."""
    params = deck_params(band, vt, tstop, pattern, supply_ramp, tail_ramp, kick, supply_step)
    body = (spice.ROOT / "benches" / "vco_tran.cir").read_text()
    if keep_from is not None:
        params["tstore"] = keep_from
        body = body.replace("wrdata out.txt", "write state.raw\nwrdata out.txt")

    # a temperature of its own overrides the corner header's
    if temp is not None:
        body = f".temp {temp}\n" + body
    if state:
        body = "".join(f".ic v({node})={value:.9g}\n" for node, value in sorted(state.items())) + body
    folder = work_dir(name)
    start = time.time()
    spice.run(folder, name, spice.deck_text(f"oscillator {name}", body, params, ["netlists/qvco.spice"]))
    print(f"# {name}: {time.time() - start:.0f} s", flush=True)
    return spice.read_wrdata(folder / "out.txt", [f"v({w})" for w in WAVES[:4]]
                             + [f"v(xvco.{w})" for w in WAVES[4:10]] + ["i(vosc)"] + COUPLER)


def held(node):
    """Whether a short run starts with this node held at its settled mean."""
    return node not in DRIVEN and not FREE.search(node)


def node_means(t, nodes, freq):
    """Mean of every held node over the last whole periods of the record."""
    t = np.asarray(t, dtype=float)
    freq = measure._number(freq, "frequency")
    if freq <= 0 or t.size < 2:
        raise measure.MeasurementError("node means need a positive frequency and at least 2 samples")
    periods = int(np.floor((t[-1] - t[0]) * freq))
    if periods < 4:
        raise measure.MeasurementError(f"{periods} whole periods in the record, at least 4 needed")
    keep = t >= t[-1] - periods / freq
    span = t[keep][-1] - t[keep][0]
    means = {}
    for name, values in nodes.items():
        if not (name.startswith("v(") and name.endswith(")")) or not held(name[2:-1]):
            continue
        values = np.asarray(values, dtype=float)
        if values.shape != t.shape or not np.all(np.isfinite(values)):
            raise measure.MeasurementError(f"{name} does not match the time axis")
        means[name[2:-1]] = float(np.trapezoid(values[keep], t[keep]) / span)
    if not means:
        raise measure.MeasurementError("the record holds no node to start from")
    return means


def settled(name, band, vt, temp=None):
    """A cold run to SETTLE_STOP: its waves from SETTLE_FROM, frequency and the node means."""
    data = transient(name, band, vt, SETTLE_STOP, temp=temp, keep_from=SETTLE_FROM)
    freq = frequency(data, SETTLE_FROM, SETTLE_STOP)
    nodes = spice.read_raw(work_dir(name) / "state.raw")
    return dict(data=data, freq=freq, state=node_means(nodes["time"], nodes, freq), band=band, vt=vt,
                temp=temp, name=name)


STARTS = {}


def settle_at(band, vt, temp=None):
    """The settled run of one band, tuning voltage and temperature, made once."""
    key = (band, vt, temp)
    if key not in STARTS:
        label = f"settle_b{band}_v{vt}" + ("" if temp is None else f"_t{temp:g}")
        STARTS[key] = settled(label, band, vt, temp)
        print(f"band {band:2d} vtune {vt:.3f} V settled: {STARTS[key]['freq'] / 1e9:.5f} GHz", flush=True)
    return STARTS[key]


def nearest_start(vt, temp=None, band=SETTLE_BAND):
    """The settled run at temp whose tuning voltage, then band, lies nearest."""
    here = [start for (b, v, t), start in STARTS.items() if t == temp]
    if not here:
        raise measure.MeasurementError(f"no settled run at {'the corner' if temp is None else temp} C")
    return min(here, key=lambda start: (abs(start["vt"] - vt), abs(start["band"] - band)))


def short(name, band, vt, start, temp=None):
    """Frequency of a short run started from a settled state, read from SHORT_FROM."""
    data = transient(name, band, vt, SHORT_STOP, temp=temp, state=start["state"])
    return frequency(data, SHORT_FROM, SHORT_STOP)


def point(name, band, vt, temp=None, start=None):
    """Frequency of one band from a settled run at its temperature, the nearest in vtune unless given,
    scaled by that run's own short run, so the little that a short run reads apart from a long one
    drops out."""
    start = start or nearest_start(vt, temp, band)
    if (band, vt) == (start["band"], start["vt"]):
        return start["freq"]
    if "scale" not in start:
        own = short(f"{start['name']}_short", start["band"], start["vt"], start, temp)
        start["scale"] = start["freq"] / own
        print(f"short-run scale {start['scale']:.6f} at band {start['band']}, {start['vt']:.3f} V", flush=True)

    # the tuning table and the model's corner row ask for some of the same points
    done = start.setdefault("points", {})
    if (band, vt) not in done:
        done[(band, vt)] = start["scale"] * short(name, band, vt, start, temp)
    return done[(band, vt)]


def wave(data, name):
    key = f"v({name})" if name.startswith("tank") else ("i(vosc)" if name == "idd" else f"v(xvco.{name})")
    return data[key]


def window(data, start, stop):
    keep = (data["time"] >= start) & (data["time"] <= stop)
    return {key: values[keep] for key, values in data.items()}


def frequency(data, start, stop):
    tank = wave(data, "tank0")
    level = float(np.mean(tank[data["time"] >= start]))
    return measure.frequency(data["time"], tank, level, start, stop)


def lags(data):
    """Lag of tanks 1 to 3 behind tank 0, in degrees."""
    t = data["time"]
    levels = [float(np.mean(wave(data, f"tank{k}"))) for k in range(4)]
    return [measure.phase_lag_deg(t, wave(data, "tank0"), wave(data, f"tank{k}"), levels[0], levels[k])
            for k in (1, 2, 3)]


def tuning():
    """Every band at the three tuning points, from band SETTLE_BAND settled at each; returns f[band][point]."""
    table = {band: {} for band in range(16)}
    for vt in TUNE_POINTS:
        settle_at(SETTLE_BAND, vt)
        for band in range(16):
            table[band][vt] = point(f"tune_b{band}_v{vt}", band, vt)
            print(f"band {band:2d} vtune {vt:.3f} V: {table[band][vt] / 1e9:.4f} GHz", flush=True)
    return table


def pushing(nominal, stepped, supply_step):
    """Supply pushing in MHz/V from two runs that differ only in the supply."""
    low = frequency(nominal, 6e-9, 10e-9)
    high = frequency(stepped, 6e-9, 10e-9)
    print(f"pushing run: {low / 1e9:.5f} GHz, {high / 1e9:.5f} GHz with the supply "
          f"{supply_step * 1e3:+.0f} mV", flush=True)
    return measure.supply_pushing(low, high, supply_step) / 1e6


def tank_amplitudes(data, start, stop):
    part = window(data, start, stop)
    return [measure.amplitude(part["time"], wave(part, f"tank{k}")) for k in range(4)]


def swing_ratios(data, start, stop):
    part = window(data, start, stop)
    t = part["time"]
    return [measure.amplitude(t, wave(part, f"tank{k}")) / measure.amplitude(t, wave(part, f"end{k}"))
            for k in range(4)]


def fundamental(t, v, freq):
    """Amplitude of v's component at freq, over the last whole number of cycles in the record."""
    t, v = measure._waveform(t, v)
    freq = measure._number(freq, "frequency")
    if freq <= 0:
        raise measure.MeasurementError(f"frequency must be positive, not {freq:g}")
    cycles = int(np.floor((t[-1] - t[0]) * freq))
    if cycles < 2:
        raise measure.MeasurementError(f"{cycles} whole cycles in the record, at least 2 needed")
    keep = t >= t[-1] - cycles / freq
    t, v = t[keep], v[keep]
    phasor = np.trapezoid(v * np.exp(-2j * np.pi * freq * t), t) / (t[-1] - t[0])
    return float(2 * abs(phasor))


def coil_loss_ohm(freq, q):
    """Parallel loss resistance of the coil model at freq; its series resistance is set at COIL_F."""
    series = 2 * np.pi * COIL_F * COIL_L / q
    reactance = 2 * np.pi * freq * COIL_L
    return series + reactance ** 2 / series


def coupling_ratio(t, current_p, current_n, end_a, end_b, freq, q):
    """Mean fundamental of the coupler's two channel currents over the coil's loss current."""
    injected = (fundamental(t, current_p, freq) + fundamental(t, current_n, freq)) / 2
    t, end_a, end_b = measure._waveform(t, end_a, end_b)
    loss = fundamental(t, end_a - end_b, freq) / coil_loss_ohm(freq, q)
    if loss <= 0:
        raise measure.MeasurementError("the coil carries no swing")
    return injected / loss


def tank_caps(band):
    params = dict(BIAS, vt=0.575)
    params.update(band_bits(band))
    body = (spice.ROOT / "benches" / "vco_cap.cir").read_text()
    start = time.time()
    figures = spice.run(work_dir("cap"), "cap", spice.deck_text("tank capacitance", body, params,
                                                                ["netlists/divider.spice"]))
    print(f"# cap: {time.time() - start:.0f} s", flush=True)
    missing = [k for k in range(4) if f"tank{k}_cap_ff" not in figures]
    if missing:
        raise spice.SimulationError(f"tank capacitance run printed no figure for tanks {missing}")
    return [figures[f"tank{k}_cap_ff"] for k in range(4)]


def start_history(data, step=10e-9):
    """Lags of tanks 1 to 3 in successive windows, and the time the ring holds +90 from."""
    history = []
    end = data["time"][-1]
    for begin in np.arange(0, end - step / 2, step):
        part = window(data, begin, begin + step)
        try:
            history.append((begin, lags(part)))
        except measure.MeasurementError:
            history.append((begin, None))
    settled = None
    for begin, lag in history:
        good = lag is not None and all(measure.quadrature_error_deg(value - 90 * k) < 10
                                       for k, value in enumerate(lag))
        if good and settled is None:
            settled = begin
        elif not good:
            settled = None
    return history, settled


def starts(band, tstop):
    cases = {"supply": dict(pattern=None, supply_ramp=1),
             "tail": dict(pattern=None, tail_ramp=1),
             "minus90": dict(pattern="-90"),
             "antiphase": dict(pattern="antiphase")}
    figures = {}
    for name, settings in cases.items():
        data = transient(f"start_{name}", band, 0.575, tstop, **settings)
        history, settled = start_history(data)
        for begin, lag in history:
            text = "no steady phase" if lag is None else " ".join(f"{value:5.0f}" for value in lag)
            print(f"start {name} {begin * 1e9:5.0f} ns: lags {text}", flush=True)
        final = history[-1][1]
        if final is not None:
            for k, value in enumerate(final, start=1):
                figures[f"start_{name}_lag{k}_deg"] = value
            errors = [measure.quadrature_error_deg(value - 90 * k) for k, value in enumerate(final)]
            figures[f"start_{name}_error_deg"] = measure.worst_magnitude(errors)
        figures[f"start_{name}_settle_ns"] = -1 if settled is None else settled * 1e9
    return figures


def mode_growth(pattern, band=8, vt=0.575, tstop=2e-9):
    """Growth rate in 1/s of a small start in the +90 or antiphase pattern."""
    data = transient(f"growth_{pattern}", band, vt, tstop, pattern=pattern, kick=KICK * 1e-2)
    tanks = [wave(data, f"tank{k}") for k in range(4)]
    if pattern == "antiphase":
        signal = (tanks[0] - tanks[1] + tanks[2] - tanks[3]) / 4
    else:
        signal = (tanks[0] - tanks[2]) / 2
    return measure.growth_rate(data["time"], signal, PERIOD, 0.2e-9, 1.5e-9)


def main(parts):
    """Print the oscillator's figures; returns {band: Hz at TUNE_POINTS} when "tune" is run."""
    figures = {}
    result = None
    if "tune" in parts:
        print("tuning sweep, 16 bands at 3 points, each from a settled run at its tuning voltage", flush=True)
        table = tuning()
        result = {band: np.array([table[band][vt] for vt in TUNE_POINTS]) for band in range(16)}
        low = [table[band][0.3] for band in range(16)]
        high = [table[band][0.85] for band in range(16)]
        figures["f_low_ghz"] = min(low) / 1e9
        figures["f_high_ghz"] = max(high) / 1e9
        figures["band_overlap"] = measure.band_overlap(low, high)
        middle = min(range(16), key=lambda band: abs(table[band][0.575] - 6.4e9))
        figures["mid_band"] = middle
        figures["k_mhz_per_v"] = (table[middle][0.85] - table[middle][0.3]) / 0.55 / 1e6

        # two cold runs, because a supply step moves the bias lines that a settled state holds
        print(f"supply pushing at band {middle}, vtune 0.575 V, supply {PUSH_STEP * 1e3:.0f} mV up", flush=True)
        nominal = transient(f"push_b{middle}_nominal", middle, 0.575, 10e-9)
        stepped = transient(f"push_b{middle}", middle, 0.575, 10e-9, supply_step=PUSH_STEP)
        figures["pushing_mhz_per_v"] = pushing(nominal, stepped, PUSH_STEP)

        # swing of every tank in the settled runs
        settles = [STARTS[(SETTLE_BAND, vt, None)] for vt in TUNE_POINTS]
        amplitudes = [value for start in settles
                      for value in tank_amplitudes(start["data"], SETTLE_FROM, SETTLE_STOP)]
        figures["tank_amplitude_min_v"] = min(amplitudes)
        figures["tank_amplitude_max_v"] = max(amplitudes)

        print(f"swing ratio, tail and current at band {SETTLE_BAND}, vtune 0.575 V, settled", flush=True)
        data = STARTS[(SETTLE_BAND, 0.575, None)]["data"]
        ratios = swing_ratios(data, SETTLE_FROM, SETTLE_STOP)
        figures["swing_ratio_min"] = min(ratios)
        figures["swing_ratio_max"] = max(ratios)
        part = window(data, SETTLE_FROM, SETTLE_STOP)
        figures["tank_amplitude_v"] = measure.amplitude(part["time"], wave(part, "tank0"))
        figures["tail_min_v"] = float(min(np.min(wave(part, "s02")), np.min(wave(part, "s13"))))
        figures["current_ma"] = float(np.mean(wave(part, "idd"))) * 1e3

        # coupler current over the coil's loss current, cell 0 at band 8, vtune 0.575 V
        figures["coupling_ratio"] = coupling_ratio(part["time"], part[COUPLER[0]], part[COUPLER[1]],
                                                   wave(part, "tank0"), wave(part, "end0"), table[8][0.575],
                                                   float(spice.corner_value("coil_q")))
    if "tune" in parts or "growth" in parts:
        print("growth of small +90 and antiphase starts at band 8", flush=True)
        wanted = mode_growth("+90")
        antiphase = mode_growth("antiphase")
        print(f"growth rate: +90 {wanted / 1e9:.3f} /ns, antiphase {antiphase / 1e9:.3f} /ns", flush=True)
        if wanted <= 0:
            raise measure.MeasurementError(f"the +90 start does not grow ({wanted:.3g} /s)")
        figures["antiphase_gain_ratio"] = antiphase / wanted
    if "cap" in parts:
        print("tank capacitance", flush=True)
        caps = tank_caps(8)
        figures["tank_cap_ff_min"] = min(caps)
        figures["tank_cap_ff_max"] = max(caps)
        figures["tank_cap_spread_ff"] = max(caps) - min(caps)
    if "start" in parts:
        tstop = float(os.environ.get("VCO_START_NS", "200")) * 1e-9
        print(f"four starts, {tstop * 1e9:.0f} ns each", flush=True)
        figures.update(starts(8, tstop))
    for name, value in figures.items():
        print(f"{name} = {value:.6g}", flush=True)
    return result


if __name__ == "__main__":
    main(sys.argv[1:] or ["tune", "cap", "start"])

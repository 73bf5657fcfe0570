"""Jitter and spur estimate"""

import numpy as np

BOLTZMANN = 1.380649e-23
F_REF = 200e6
DIVIDE = 32
BAND_LOW = 10e3
BAND_HIGH = 100e6
# stated floor of the reference at 200 MHz
REFERENCE_FLOOR_DBC = -150.0
# No divider noise is simulated, so the divider and detector inputs are given the reference's floor
DIVIDER_FLOOR_DBC = -150.0
LABEL = "estimate from simulated sensitivities and device noise, not a noise simulation"


class EstimateError(ValueError):
    """An input that cannot give the estimate asked for."""


def _array(values, name, size=None):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise EstimateError(f"{name} is not numeric ({exc})") from None
    if array.size == 0:
        raise EstimateError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise EstimateError(f"{name} holds NaN or infinite values")
    if size is not None and array.shape != size:
        raise EstimateError(f"{name} has shape {array.shape}, expected {size}")
    return array


def _positive(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise EstimateError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number) or number <= 0:
        raise EstimateError(f"{name} must be positive and finite, not {number}")
    return number


def _waveform(t, v, name):
    t = _array(t, "time")
    v = _array(v, name)
    if t.ndim != 1 or v.shape != t.shape or t.size < 2:
        raise EstimateError(f"{name} has {v.size} samples against {t.size} times")
    if np.any(np.diff(t) <= 0):
        raise EstimateError("time does not increase")
    return t, v


def rising_crossings(t, v, level):
    t, v = _waveform(t, v, "waveform")
    above = v >= level
    index = np.flatnonzero(~above[:-1] & above[1:])
    return t[index] + (level - v[index]) / (v[index + 1] - v[index]) * (t[index + 1] - t[index])


# Sensitivity from charge kicks

def common_phase(t_ref, ref_tanks, t_kick, kick_tanks, start, stop, period):
    """Phase of the kicked run against the reference, in radians, over the window.

    Every tank's rising crossings are matched to the reference run's and the time shifts
    averaged over the four tanks, so a kick's share in the ring's relative phases drops out.
    A positive phase means the kicked run's crossings come early.
    """
    period = _positive(period, "period")
    if len(ref_tanks) == 0 or len(ref_tanks) != len(kick_tanks):
        raise EstimateError(f"{len(ref_tanks)} reference tanks against {len(kick_tanks)} kicked")
    shifts = []
    for ref, kicked in zip(ref_tanks, kick_tanks):
        t_r, v_r = _waveform(t_ref, ref, "reference tank")
        level = float(np.mean(v_r[(t_r >= start) & (t_r <= stop)])) if np.any((t_r >= start) & (t_r <= stop)) else None
        if level is None:
            raise EstimateError(f"window {start:g} to {stop:g} s holds no reference samples")
        ref_edges = rising_crossings(t_r, v_r, level)
        kick_edges = rising_crossings(t_kick, kicked, level)
        ref_edges = ref_edges[(ref_edges >= start) & (ref_edges <= stop)]
        if ref_edges.size == 0 or kick_edges.size == 0:
            raise EstimateError(f"no rising crossing between {start:g} and {stop:g} s")
        nearest = kick_edges[np.argmin(np.abs(kick_edges[None, :] - ref_edges[:, None]), axis=1)]
        delta = nearest - ref_edges
        if np.any(np.abs(delta) > period / 4):
            raise EstimateError("a kicked crossing lies more than a quarter period from the reference")
        shifts.append(float(np.mean(delta)))
    return -2 * np.pi * float(np.mean(shifts)) / period


def kick_steps(t_ref, ref_tanks, t_kick, kick_tanks, kicks, period, settle, guard=20e-12):
    """Phase step that each kick leaves, from the windows between kicks."""
    kicks = _array(kicks, "kick times")
    if kicks.ndim != 1 or np.any(np.diff(kicks) <= settle + guard):
        raise EstimateError("kicks must rise in time and lie further apart than the settling time")
    spacing = float(np.min(np.diff(kicks))) if kicks.size > 1 else 2 * (settle + guard)
    span = spacing - settle - guard
    readings = [common_phase(t_ref, ref_tanks, t_kick, kick_tanks, kicks[0] - span - guard, kicks[0] - guard,
                             period)]
    for kick in kicks:
        readings.append(common_phase(t_ref, ref_tanks, t_kick, kick_tanks, kick + settle, kick + settle + span,
                                     period))
    return np.diff(readings)


def mid_level(t, v):
    """Mean of a waveform over the whole periods between its first and last rising crossing."""
    t, v = _waveform(t, v, "waveform")
    edges = rising_crossings(t, v, float(np.mean(v)))
    if edges.size < 2:
        raise EstimateError("the waveform holds no whole period")
    keep = (t > edges[0]) & (t < edges[-1])
    times = np.concatenate(([edges[0]], t[keep], [edges[-1]]))
    values = np.concatenate(([np.interp(edges[0], t, v)], v[keep], [np.interp(edges[-1], t, v)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2 / (edges[-1] - edges[0]))


def kick_phases(t_ref, tank, kicks):
    """Phase of each kick in radians after the reference tank's last rising crossing."""
    t, v = _waveform(t_ref, tank, "reference tank")
    edges = rising_crossings(t, v, mid_level(t, v))
    kicks = _array(kicks, "kick times")
    phases = []
    for kick in kicks:
        after = np.searchsorted(edges, kick)
        if after == 0 or after == edges.size:
            raise EstimateError(f"kick at {kick:g} s has no reference period around it")
        before, following = edges[after - 1], edges[after]
        phases.append(2 * np.pi * (kick - before) / (following - before))
    return np.array(phases)


def periodic_mean(theta, values):
    """Mean over one period of samples at any phases, with straight lines between them."""
    theta = _array(theta, "phases")
    values = _array(values, "values", theta.shape)
    if theta.size < 2:
        raise EstimateError("a periodic mean needs at least 2 phases")
    order = np.argsort(np.mod(theta, 2 * np.pi))
    x = np.mod(theta, 2 * np.pi)[order]
    y = values[order]
    if np.any(np.diff(x) <= 0):
        raise EstimateError("two samples share one phase")
    x = np.append(x, x[0] + 2 * np.pi)
    y = np.append(y, y[0])
    return float(np.sum((y[1:] + y[:-1]) * np.diff(x)) / 2 / (2 * np.pi))


def resample(theta, values, grid):
    """Periodic straight-line interpolation of phase samples onto a grid of phases."""
    theta = _array(theta, "phases")
    values = _array(values, "values", theta.shape)
    return np.interp(np.mod(_array(grid, "grid"), 2 * np.pi), np.mod(theta, 2 * np.pi), values, period=2 * np.pi)


def isf_figures(theta, steps, charge, qmax):
    """Hajimiri and Lee's Gamma_rms and Gamma_dc from the phase steps of kicks of one charge."""
    charge = float(charge)
    if not np.isfinite(charge) or charge == 0:
        raise EstimateError(f"kick charge must be finite and nonzero, not {charge}")
    gamma = _array(steps, "phase steps") / charge * _positive(qmax, "q_max")
    if gamma.shape != np.shape(theta):
        raise EstimateError(f"{gamma.size} phase steps against {np.size(theta)} kick phases")
    return dict(gamma_rms=float(np.sqrt(periodic_mean(theta, gamma ** 2))),
                gamma_dc=periodic_mean(theta, gamma))


# Oscillator phase noise

def oscillator_phase_noise(freq, sources):
    """Free-running phase noise S_phi (rad^2/Hz, one-sided) at the offsets, and each source's part.

    Each source gives its sensitivity h (rad/C) and its white density (A^2/Hz) on one grid of
    phases over the cycle, and its flicker density on the same grid at each offset. White
    noise folds in through every harmonic of h, so it enters as the mean of h^2 S; flicker is
    slow and enters only through the mean of h sqrt(S) (Gamma_dc's part).
    """
    freq = _array(freq, "offsets")
    if np.any(freq <= 0):
        raise EstimateError("offsets must be positive")
    parts = {}
    for name, source in sources.items():
        h = _array(source["h"], f"{name} sensitivity")
        white = _array(source["white"], f"{name} white density", h.shape)
        flicker = _array(source.get("flicker", np.zeros((h.size, freq.size))), f"{name} flicker density",
                         (h.size, freq.size))
        if np.any(white < 0) or np.any(flicker < 0):
            raise EstimateError(f"{name} has a negative noise density")
        rate = np.mean(h ** 2 * white) + np.mean(h[:, None] * np.sqrt(flicker), axis=0) ** 2
        parts[name] = source.get("count", 1) * rate / (2 * np.pi * freq) ** 2
    if not parts:
        raise EstimateError("no oscillator noise source")
    return sum(parts.values()), parts


# Loop

def filter_network(freq, r1, c1, c2, r3, c3):
    """Transimpedance from the pump node to vtune, and each resistor's noise voltage to vtune."""
    freq = _array(freq, "frequencies")
    r1, c1, c2, r3, c3 = (_positive(v, n) for v, n in ((r1, "R1"), (c1, "C1"), (c2, "C2"), (r3, "R3"), (c3, "C3")))
    s = 2j * np.pi * freq
    z1 = r1 + 1 / (s * c1)
    y11 = s * c2 + 1 / z1 + 1 / r3
    y22 = s * c3 + 1 / r3
    y12 = -1 / r3
    det = y11 * y22 - y12 ** 2
    z21 = -y12 / det
    z22 = y11 / det
    # a noise voltage in series with a branch acts as its Norton current into the branch's ends
    return dict(pump=z21, r1=z21 / z1, r3=(z22 - z21) / r3)


def open_loop(freq, current, impedance, gain, divide=DIVIDE):
    """Pump current/(2 pi) per radian, filter, oscillator 2 pi gain/s, divider 1/N, and the
    detector's sampling delay of half a reference period."""
    freq = _array(freq, "frequencies")
    return _positive(current, "pump current") * np.asarray(impedance) * _positive(gain, "oscillator gain") / (
        divide * 2j * np.pi * freq) * np.exp(-1j * np.pi * freq / F_REF)


def loop_contributions(freq, loop, oscillator, gain, temp_c, pump_noise, pump_current, divide=DIVIDE):
    """Output phase noise (rad^2/Hz at the oscillator) of each source with the loop closed.

    loop holds R1, C1, C2, R3 and C3; pump_noise is the pump's mean output noise (A^2/Hz) at
    each offset; oscillator is the free-running S_phi at the same offsets.
    """
    freq = _array(freq, "offsets")
    network = filter_network(freq, loop["r1"], loop["c1"], loop["c2"], loop["r3"], loop["c3"])
    g = open_loop(freq, pump_current, network["pump"], gain, divide)
    kelvin = float(temp_c) + 273.15
    if kelvin <= 0:
        raise EstimateError(f"temperature {temp_c} C is below absolute zero")
    to_output = np.abs(divide * g / (1 + g)) ** 2
    vco_shaping = np.abs(1 / (1 + g)) ** 2
    tuning = (_positive(gain, "oscillator gain") / freq) ** 2 * vco_shaping
    floor = lambda dbc: np.full(freq.shape, 2 * 10 ** (dbc / 10))
    pump = _array(pump_noise, "pump noise", freq.shape)
    return {
        "oscillator": _array(oscillator, "oscillator phase noise", freq.shape) * vco_shaping,
        "reference": floor(REFERENCE_FLOOR_DBC) * to_output,
        "divider": floor(DIVIDER_FLOOR_DBC) * to_output,
        "pump": pump * (2 * np.pi / _positive(pump_current, "pump current")) ** 2 * to_output,
        "r1": 4 * BOLTZMANN * kelvin * loop["r1"] * np.abs(network["r1"]) ** 2 * tuning,
        "r3": 4 * BOLTZMANN * kelvin * loop["r3"] * np.abs(network["r3"]) ** 2 * tuning,
    }


def gated_noise(white, spectrum, duty):
    """Mean density of a noise current that flows only for a share duty of each cycle.

    White noise keeps duty of its density, because every harmonic of the gate folds it in;
    flicker keeps duty squared, through the gate's mean alone.
    """
    spectrum = _array(spectrum, "pump noise spectrum")
    white = float(white)
    if not 0 < duty <= 1:
        raise EstimateError(f"pump duty {duty} lies outside (0, 1]")
    if white < 0 or np.any(spectrum < 0):
        raise EstimateError("pump noise density is negative")
    return duty * white + duty ** 2 * np.clip(spectrum - white, 0, None)


def integrated_jitter(freq, s_phi, carrier, low=BAND_LOW, high=BAND_HIGH):
    """Rms jitter in seconds of a one-sided S_phi integrated over low to high."""
    freq = _array(freq, "offsets")
    s_phi = _array(s_phi, "phase noise", freq.shape)
    if freq.ndim != 1 or np.any(np.diff(freq) <= 0):
        raise EstimateError("offsets must rise")
    if freq[0] > low * (1 + 1e-9) or freq[-1] < high * (1 - 1e-9):
        raise EstimateError(f"offsets {freq[0]:g} to {freq[-1]:g} Hz do not cover {low:g} to {high:g} Hz")
    if np.any(s_phi < 0):
        raise EstimateError("phase noise is negative")

    # integrate on a fine log grid, straight lines in log-log between the given points
    grid = np.logspace(np.log10(low), np.log10(high), 4001)
    floor = np.finfo(float).tiny
    values = np.exp(np.interp(np.log(grid), np.log(freq), np.log(np.maximum(s_phi, floor))))
    variance = float(np.sum((values[1:] + values[:-1]) * np.diff(grid)) / 2)
    return np.sqrt(variance) / (2 * np.pi * _positive(carrier, "carrier"))


def dbc(s_phi):
    """Single-sideband L(f) in dBc/Hz from a one-sided S_phi."""
    return 10 * np.log10(np.maximum(np.asarray(s_phi, dtype=float), 1e-300) / 2)


# Reference spur

def fundamental(t, v, start, period):
    """Complex amplitude c of the component at 1/period over one period: v ~ Re(c exp(j w t))."""
    t, v = _waveform(t, v, "waveform")
    period = _positive(period, "period")
    stop = start + period
    if start < t[0] or stop > t[-1]:
        raise EstimateError(f"period from {start:g} s runs outside the waveform ({t[0]:g} to {t[-1]:g} s)")
    inside = (t > start) & (t < stop)
    times = np.concatenate(([start], t[inside], [stop]))
    values = np.concatenate(([np.interp(start, t, v)], v[inside], [np.interp(stop, t, v)]))
    if times.size < 4:
        raise EstimateError("one period holds too few samples")
    product = values * np.exp(-2j * np.pi * (times - start) / period)
    return complex(np.sum((product[1:] + product[:-1]) * np.diff(times)) / period)


def charge(t, i, start, stop):
    t, i = _waveform(t, i, "current")
    keep = (t > start) & (t < stop)
    times = np.concatenate(([start], t[keep], [stop]))
    values = np.concatenate(([np.interp(start, t, i)], i[keep], [np.interp(stop, t, i)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def lock_current(t, current, early_start, late_start, period):
    """The pump current's component at the reference in lock, from one early and one late cycle.

    The two cycles are weighted so that their net charges cancel, as they do in lock. The lock
    point may lie up to one step beyond either cycle, because a pump off balance at the ends of
    the tuning range has its static phase error just outside the pair.
    """
    early_charge = charge(t, current, early_start, early_start + period)
    late_charge = charge(t, current, late_start, late_start + period)
    if not late_charge > early_charge:
        raise EstimateError(f"net charge does not grow from the early to the late cycle ({early_charge:.3g} and "
                            f"{late_charge:.3g} C)")
    weight = late_charge / (late_charge - early_charge)
    if not -1 <= weight <= 2:
        raise EstimateError(f"the lock point lies {abs(weight - 0.5) - 0.5:.2f} steps beyond the early and late "
                            "cycles")
    return (weight * fundamental(t, current, early_start, period)
            + (1 - weight) * fundamental(t, current, late_start, period))


def fm_spur_dbc(ripple_v, gain, f_ref=F_REF):
    """Narrowband FM: a tone of ripple_v peak on vtune gives each sideband beta/2, beta = gain ripple_v / f_ref."""
    ripple_v = float(ripple_v)
    if not np.isfinite(ripple_v) or ripple_v <= 0:
        raise EstimateError(f"ripple must be positive and finite, not {ripple_v}")
    beta = _positive(gain, "oscillator gain") * ripple_v / _positive(f_ref, "reference frequency")
    if beta > 0.2:
        raise EstimateError(f"modulation index {beta:.3g} is too large for the narrowband form")
    return 20 * np.log10(beta / 2)


def worst_spur(spurs):
    """Point and value of the largest spur."""
    if not spurs:
        raise EstimateError("no spur to compare")
    point = max(spurs, key=lambda key: spurs[key])
    return point, spurs[point]

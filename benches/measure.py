"""Waveform measurements"""

import numpy as np


class MeasurementError(ValueError):
    """A waveform or edge list that cannot give the figure asked for."""


def _array(values, name):
    try:
        array = np.asarray(values, dtype=float)
    except (TypeError, ValueError) as exc:
        raise MeasurementError(f"{name} is not numeric ({exc})") from None
    if array.ndim != 1:
        raise MeasurementError(f"{name} must be one-dimensional, not of shape {array.shape}")
    if array.size == 0:
        raise MeasurementError(f"{name} is empty")
    if not np.all(np.isfinite(array)):
        raise MeasurementError(f"{name} holds NaN or infinite values")
    return array


def _number(value, name):
    try:
        number = float(value)
    except (TypeError, ValueError):
        raise MeasurementError(f"{name} is not a number: {value!r}") from None
    if not np.isfinite(number):
        raise MeasurementError(f"{name} is not finite: {number}")
    return number


def _waveform(t, *signals):
    time = _array(t, "time")
    if time.size < 2:
        raise MeasurementError("a waveform needs at least 2 samples")
    if np.any(np.diff(time) < 0) or time[-1] <= time[0]:
        raise MeasurementError("time does not increase")
    columns = []
    for index, signal in enumerate(signals):
        column = _array(signal, f"signal {index + 1}")
        if column.size != time.size:
            raise MeasurementError(f"signal {index + 1} has {column.size} samples, time has {time.size}")
        columns.append(column)
    return (time, *columns)


def _edges(edges, name):
    times = _array(edges, name)
    if np.any(np.diff(times) <= 0):
        raise MeasurementError(f"{name} are not in strictly increasing order")
    return times


def _bounds(start, stop):
    start = None if start is None else _number(start, "start")
    stop = None if stop is None else _number(stop, "stop")
    if start is not None and stop is not None and start >= stop:
        raise MeasurementError(f"window start {start:g} s is not before its stop {stop:g} s")
    return start, stop


def _inside(times, start, stop):
    start, stop = _bounds(start, stop)
    keep = np.ones(times.size, dtype=bool)
    if start is not None:
        keep &= times >= start
    if stop is not None:
        keep &= times <= stop
    return keep


def _integral(t, y, start, stop):
    start, stop = _bounds(_number(start, "start"), _number(stop, "stop"))
    if start < t[0] or stop > t[-1]:
        raise MeasurementError(f"window {start:g} to {stop:g} s runs outside the waveform "
                               f"({t[0]:g} to {t[-1]:g} s)")
    if np.count_nonzero((t >= start) & (t <= stop)) < 2:
        raise MeasurementError(f"window {start:g} to {stop:g} s holds fewer than 2 samples")

    # interpolate the window ends so the integral covers exactly start to stop
    interior = (t > start) & (t < stop)
    times = np.concatenate(([start], t[interior], [stop]))
    values = np.concatenate(([np.interp(start, t, y)], y[interior], [np.interp(stop, t, y)]))
    return float(np.sum((values[1:] + values[:-1]) * np.diff(times)) / 2)


def crossings(t, v, level, edge="rise"):
    """Times where v crosses level upward ("rise") or downward ("fall"), linearly interpolated."""
    if not isinstance(edge, str) or edge not in ("rise", "fall"):
        raise MeasurementError(f"edge must be 'rise' or 'fall', not {edge!r}")
    t, v = _waveform(t, v)
    level = _number(level, "level")

    # a sample exactly on the level counts as above it, so a touch gives one rise and one fall
    above = v >= level
    if edge == "rise":
        index = np.flatnonzero(~above[:-1] & above[1:])
    else:
        index = np.flatnonzero(above[:-1] & ~above[1:])
    before, after = v[index], v[index + 1]
    return t[index] + (level - before) / (after - before) * (t[index + 1] - t[index])


def frequency(t, v, level, start=None, stop=None):
    """Mean frequency in Hz from the rising crossings in the window."""
    edges = crossings(t, v, level)
    edges = edges[_inside(edges, start, stop)]
    if edges.size < 3:
        raise MeasurementError(f"{edges.size} rising crossings in the window, at least 3 needed")
    return float((edges.size - 1) / (edges[-1] - edges[0]))


def period_counts(t_edges_ref, t_edges_osc):
    """Oscillator edges inside each reference period, as an int array."""
    reference = _edges(t_edges_ref, "reference edges")
    oscillator = _edges(t_edges_osc, "oscillator edges")
    if reference.size < 2:
        raise MeasurementError("at least 2 reference edges are needed for one period")

    # count each period as [edge k, edge k+1) so an edge on a reference edge counts once
    first = np.searchsorted(oscillator, reference[:-1], side="left")
    last = np.searchsorted(oscillator, reference[1:], side="left")
    return (last - first).astype(int)


def phase_lag_deg(t, a, b, level_a, level_b, start=None):
    """Mean delay of b's rising crossings after a's, in degrees of a's period, in [0, 360)."""
    edges_a = crossings(t, a, level_a)
    edges_b = crossings(t, b, level_b)
    edges_a = edges_a[_inside(edges_a, start, None)]
    if edges_a.size < 3:
        raise MeasurementError(f"{edges_a.size} rising crossings of a in the window, at least 3 needed")
    period = (edges_a[-1] - edges_a[0]) / (edges_a.size - 1)

    # pair each b crossing with the last a crossing at or before it
    edges_b = edges_b[edges_b >= edges_a[0]]
    if edges_b.size == 0:
        raise MeasurementError("no rising crossing of b follows one of a")
    index = np.searchsorted(edges_a, edges_b, side="right") - 1
    angles = 2 * np.pi * (edges_b - edges_a[index]) / period

    # average on the circle so lags either side of 0 do not average to 180
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        raise MeasurementError(f"b holds no steady phase to a (mean vector length {abs(mean):.2f})")
    lag = float(np.degrees(np.angle(mean)) % 360.0)
    return 0.0 if lag >= 360.0 else lag


def quadrature_error_deg(lag_deg):
    """Departure of a lag from +90 degrees, as a magnitude in [0, 180]."""
    lag = _number(lag_deg, "lag")
    return abs((lag - 90.0 + 180.0) % 360.0 - 180.0)


def edge_offsets_ps(ref_edges, fb_edges):
    """Signed time in ps from each reference edge to the nearest feedback edge (late is positive)."""
    reference = _edges(ref_edges, "reference edges")
    feedback = _edges(fb_edges, "feedback edges")
    if reference.size < 2:
        raise MeasurementError("at least 2 reference edges are needed for the reference period")
    period = (reference[-1] - reference[0]) / (reference.size - 1)

    # take the nearer of the feedback edges either side of each reference edge
    after = np.clip(np.searchsorted(feedback, reference), 0, feedback.size - 1)
    before = np.clip(after - 1, 0, None)
    late = feedback[after] - reference
    early = feedback[before] - reference
    offsets = np.where(np.abs(early) < np.abs(late), early, late)

    # refuse half a period or more, where the sign of the offset is ambiguous
    far = np.abs(offsets) >= period / 2
    if np.any(far):
        raise MeasurementError(f"{np.count_nonzero(far)} reference edges have no feedback edge "
                               f"within half a period ({period / 2:g} s)")
    return offsets * 1e12


def worst_magnitude(values):
    """The largest magnitude among the values."""
    return float(np.max(np.abs(_array(values, "values"))))


def worst_by(values, key):
    """The value whose key is largest (the first one on a tie)."""
    try:
        values = list(values)
    except TypeError:
        raise MeasurementError(f"values are not a sequence: {values!r}") from None
    if not values:
        raise MeasurementError("values are empty")
    keys = _array([key(value) for value in values], "keys")
    return values[int(np.argmax(keys))]


def amplitude(t, v, start=None, stop=None):
    """Half the peak-to-peak of v in the window."""
    t, v = _waveform(t, v)
    window = v[_inside(t, start, stop)]
    if window.size < 2:
        raise MeasurementError(f"the window holds {window.size} samples, at least 2 needed")
    return float((window.max() - window.min()) / 2)


def mean_power_w(t, current, volts, start, stop):
    """Mean power drawn from a supply whose branch current is negative when it delivers."""
    if np.ndim(volts) == 0:
        t, current = _waveform(t, current)
        supply = np.full(t.size, _number(volts, "volts"))
    else:
        t, current, supply = _waveform(t, current, volts)
    start, stop = _bounds(_number(start, "start"), _number(stop, "stop"))
    return -_integral(t, supply * current, start, stop) / (stop - start)


def net_charge(t, current, start, stop):
    """Trapezoidal integral of current over the window, in coulombs."""
    t, current = _waveform(t, current)
    return _integral(t, current, start, stop)


def zero_charge_offset(first, early, late, early_offset, late_offset, settled):
    """Offset of zero net pump charge, interpolated between the early and late cycles."""
    first, early, late = (_number(value, name) for value, name in
                          ((first, "first"), (early, "early"), (late, "late")))
    early_offset = _number(early_offset, "early_offset")
    late_offset = _number(late_offset, "late_offset")
    settled = _number(settled, "settled")
    step = late_offset - early_offset
    if step <= 0:
        raise MeasurementError(f"the late offset {late_offset:g} s is not after the early {early_offset:g} s")
    if not 0 < settled < 1:
        raise MeasurementError(f"the settled fraction {settled:g} is not between 0 and 1")
    if late <= early:
        raise MeasurementError(f"net charge does not grow with the offset ({early:.3g} C early, {late:.3g} C late)")
    offset = early_offset - early * step / (late - early)

    # accept a start-up drift that moves the offset by a small fraction of the step or of the
    # offset itself, so a pump far off balance still reads a figure
    drift = abs(early - first) / (late - early) * step
    if drift > settled * max(step, abs(offset)):
        raise MeasurementError(f"pump not settled: {first:.3g} C and {early:.3g} C in the two early cycles "
                               f"move the offset by {drift:.3g} s of {offset:.3g} s")
    return offset


def supply_pushing(f_nominal, f_stepped, supply_step):
    """Frequency change over a supply step, in Hz/V, as a magnitude."""
    nominal = _number(f_nominal, "nominal frequency")
    stepped = _number(f_stepped, "stepped frequency")
    step = _number(supply_step, "supply step")
    if nominal <= 0 or stepped <= 0:
        raise MeasurementError(f"frequencies must be positive, not {nominal:g} and {stepped:g} Hz")
    if step == 0:
        raise MeasurementError("the supply step is zero")
    return abs(stepped - nominal) / abs(step)


def band_overlap(f_low, f_high):
    """Least overlap of adjacent bands, as a fraction of the step between their centres."""
    low = _array(f_low, "f_low")
    high = _array(f_high, "f_high")
    if low.size != high.size:
        raise MeasurementError(f"{low.size} band bottoms but {high.size} band tops")
    if low.size < 2:
        raise MeasurementError("at least 2 bands are needed for an overlap")
    empty = np.flatnonzero(high <= low)
    if empty.size:
        raise MeasurementError(f"bands {empty.tolist()} have f_high <= f_low")

    # take the step as a magnitude because frequency falls as the code adds capacitance
    centre = (low + high) / 2
    step = np.diff(centre)
    if not (np.all(step > 0) or np.all(step < 0)):
        raise MeasurementError("band centres do not move one way with the code")
    overlap = np.minimum(high[:-1], high[1:]) - np.maximum(low[:-1], low[1:])
    return float(np.min(overlap / np.abs(step)))


def growth_rate(t, v, period, start, stop):
    """Exponential growth rate in 1/s of v's amplitude, fitted over whole periods in the window."""
    t, v = _waveform(t, v)
    period = _number(period, "period")
    if period <= 0:
        raise MeasurementError(f"period must be positive, not {period:g}")
    start, stop = _bounds(_number(start, "start"), _number(stop, "stop"))
    count = int((stop - start) / period)
    if count < 3:
        raise MeasurementError(f"the window holds {count} periods, at least 3 needed")

    # take half the peak-to-peak of each period, then fit its logarithm against time
    centres, amplitudes = [], []
    for index in range(count):
        begin = start + index * period
        keep = (t >= begin) & (t < begin + period)
        if np.count_nonzero(keep) < 4:
            raise MeasurementError(f"period at {begin:g} s holds fewer than 4 samples")
        amplitude = (v[keep].max() - v[keep].min()) / 2
        if amplitude <= 0:
            raise MeasurementError(f"no swing in the period at {begin:g} s")
        centres.append(begin + period / 2)
        amplitudes.append(amplitude)
    slope, _ = np.polyfit(np.array(centres), np.log(np.array(amplitudes)), 1)
    return float(slope)


def _cycle_lag_deg(first, second):
    """Circular mean delay of each second edge after the last first edge, in degrees of that
    first edge's own cycle, or None without a steady phase."""
    if first.size < 3:
        return None
    second = second[(second >= first[0]) & (second < first[-1])]
    if second.size == 0:
        return None
    index = np.searchsorted(first, second, side="right") - 1
    angles = 2 * np.pi * (second - first[index]) / (first[index + 1] - first[index])

    # average on the circle so lags either side of 0 do not average to 180
    mean = np.mean(np.exp(1j * angles))
    if abs(mean) < 0.5:
        return None
    lag = float(np.degrees(np.angle(mean)) % 360.0)
    return 0.0 if lag >= 360.0 else lag


def pair_spacings(t, i_pair, q_pair, floor):
    """Spacings of the four edges (I rising to Q rising, Q rising to I falling, I falling to Q
    falling, Q falling to I rising) in degrees, and each pair's duty cycle in percent; None when
    either pair's amplitude is below floor or an edge holds no steady phase to the one before."""
    t, i_pair, q_pair = _waveform(t, i_pair, q_pair)
    floor = _number(floor, "floor")
    if floor <= 0:
        raise MeasurementError(f"floor must be positive, not {floor:g}")
    for name, pair in (("I", i_pair), ("Q", q_pair)):
        if np.ptp(pair) == 0:
            raise MeasurementError(f"the {name} pair is flat at {pair[0]:g} V")
    if amplitude(t, i_pair) < floor or amplitude(t, q_pair) < floor:
        return None

    # Read both pairs at zero, where a differential receiver switches. The mean of a window that
    # holds a fraction of a cycle is off by up to 1 % of the swing, which read as 0.6 deg.
    i_rise, i_fall = crossings(t, i_pair, 0.0, "rise"), crossings(t, i_pair, 0.0, "fall")
    q_rise, q_fall = crossings(t, q_pair, 0.0, "rise"), crossings(t, q_pair, 0.0, "fall")
    order = (i_rise, q_rise, i_fall, q_fall, i_rise)
    spacings = [_cycle_lag_deg(order[k], order[k + 1]) for k in range(4)]
    duty = [_cycle_lag_deg(i_rise, i_fall), _cycle_lag_deg(q_rise, q_fall)]
    if any(value is None for value in spacings + duty):
        return None
    return dict(spacings=tuple(spacings), duty=tuple(value / 3.6 for value in duty))


def spacing_error_deg(spacings):
    """Largest departure of the four spacings from 90 degrees."""
    try:
        values = list(spacings)
    except TypeError:
        raise MeasurementError(f"spacings are not a sequence: {spacings!r}") from None
    if len(values) != 4:
        raise MeasurementError(f"{len(values)} spacings, 4 needed")
    return max(quadrature_error_deg(value) for value in values)


def lag_difference_deg(first, second):
    """Smallest difference between two angles in degrees, as a magnitude in [0, 180]."""
    first = _number(first, "first lag")
    second = _number(second, "second lag")
    return abs((second - first + 180.0) % 360.0 - 180.0)


def settled_window(windows, tolerance, apart=1):
    """Index of the first window whose spacings each agree with those of the window `apart`
    places before it within tolerance, or None; a window without spacings (None) never agrees."""
    tolerance = _number(tolerance, "tolerance")
    if not isinstance(apart, int) or apart < 1:
        raise MeasurementError(f"apart must be a positive whole number, not {apart!r}")
    try:
        windows = list(windows)
    except TypeError:
        raise MeasurementError(f"windows are not a sequence: {windows!r}") from None
    for index in range(apart, len(windows)):
        before, after = windows[index - apart], windows[index]
        if before is None or after is None:
            continue
        before = _array(before, f"window {index - apart}")
        after = _array(after, f"window {index}")
        if before.size != after.size:
            raise MeasurementError(f"window {index} holds {after.size} spacings, the one before {before.size}")
        if all(lag_difference_deg(first, second) <= tolerance for first, second in zip(before, after)):
            return index
    return None


def start_error_deg(windows, tolerance, apart=1):
    """Quadrature error of a start: the worst spacing of its settled window, or 180 when no two
    successive windows agree."""
    index = settled_window(windows, tolerance, apart)
    if index is None:
        return 180.0
    return spacing_error_deg(windows[index])


def cycle_lags_deg(t, i_pair, q_pair):
    """Times of the I pair's rising crossings and the Q pair's lag after each, in degrees of the
    local period, read at zero."""
    t, i_pair, q_pair = _waveform(t, i_pair, q_pair)
    edges_i = crossings(t, i_pair, 0.0)
    edges_q = crossings(t, q_pair, 0.0)
    if edges_i.size < 3 or edges_q.size < 2:
        raise MeasurementError("too few crossings for a lag in each cycle")
    times, lags = [], []
    for index in range(edges_i.size - 1):
        start, stop = edges_i[index], edges_i[index + 1]
        following = edges_q[(edges_q >= start) & (edges_q < stop)]
        if following.size:
            times.append(start)
            lags.append(360.0 * (following[0] - start) / (stop - start))
    if len(times) < 2:
        raise MeasurementError("the Q pair crosses in fewer than 2 cycles of the I pair")
    return np.array(times), np.array(lags)


def settle_time(times, lags, final, within, span=8):
    """First time after which the running mean of span cycle lags stays within `within` degrees
    of final; raises when the last mean is still outside."""
    times = _array(times, "times")
    lags = _array(lags, "lags")
    if times.size != lags.size:
        raise MeasurementError(f"{times.size} times but {lags.size} lags")
    if lags.size < span:
        raise MeasurementError(f"{lags.size} cycles, at least {span} needed")
    final = _number(final, "final lag")
    within = _number(within, "within")

    # unwrap about the final lag so 359 and 1 degrees read 2 degrees apart
    offsets = (lags - final + 180.0) % 360.0 - 180.0
    means = np.convolve(offsets, np.ones(span) / span, mode="valid")
    outside = np.flatnonzero(np.abs(means) > within)
    if outside.size and outside[-1] == means.size - 1:
        raise MeasurementError("the lag does not come within the band of its final value")
    first = 0 if outside.size == 0 else outside[-1] + 1
    return float(times[first + span - 1])

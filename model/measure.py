"""Measurements on simulated waveforms: PRBS, bit compare, eye, energy, delay tables and channel figures."""

import numpy as np


class MeasureError(ValueError):
    """The input can't give the figure asked for."""


def prbs7(count, seed=0x7F):
    """PRBS7 (x^7 + x^6 + 1) bits, first bit first, from a nonzero 7-bit state."""
    if not 0 < seed < 128:
        raise MeasureError(f"PRBS7 seed {seed} is not a nonzero 7-bit state")
    state, bits = seed, []
    for _ in range(count):
        new = ((state >> 6) ^ (state >> 5)) & 1
        bits.append(new)
        state = ((state << 1) | new) & 0x7F
    return np.array(bits, dtype=int)


def _finite(name, values):
    values = np.asarray(values, dtype=float)
    if values.ndim != 1 or values.size == 0 or not np.all(np.isfinite(values)):
        raise MeasureError(f"{name} must be a non-empty list of finite numbers")
    return values


def crossings(time, voltage, level, rising=True):
    """Times at which voltage crosses level in one direction, by linear interpolation."""
    time, voltage = _finite("time", time), _finite("voltage", voltage)
    if time.size != voltage.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match the voltage samples")
    above = voltage > level
    index = np.nonzero(above[1:] & ~above[:-1] if rising else ~above[1:] & above[:-1])[0]
    fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
    return time[index] + fraction * (time[index + 1] - time[index])


def resample(time, voltage, step):
    """Voltage on a uniform grid from the first to the last time."""
    time, voltage = _finite("time", time), _finite("voltage", voltage)
    grid = np.arange(time[0], time[-1], step)
    return grid, np.interp(grid, time, voltage)


# Bit compare

def compare(sent, received):
    """(errors, bits) of received against sent; a missing received bit (None) is left out of bits."""
    sent = list(sent)
    if len(received) != len(sent):
        raise MeasureError(f"{len(received)} received bits against {len(sent)} sent")
    pairs = [(a, b) for a, b in zip(sent, received) if b is not None]
    if any(b not in (0, 1) for _, b in pairs) or any(a not in (0, 1) for a in sent):
        raise MeasureError("bits must be 0 or 1")
    return sum(a != b for a, b in pairs), len(pairs)


def groups_to_stream(groups):
    """Concatenate demultiplexer groups (q0 first) into one bit stream."""
    stream = []
    for group in groups:
        if len(group) != 8:
            raise MeasureError("a group has eight bits")
        stream.extend(group)
    return stream


def unslip(stream, slip, count):
    """The count bits that follow slip bits of the stream; bits past its end are None."""
    if slip < 0:
        raise MeasureError("slip is not negative")
    return [stream[slip + index] if slip + index < len(stream) else None for index in range(count)]


# Eye at a fixed bit timing

def eye_offsets(unit, phases=64):
    """Sampling offsets from the nominal bit centres at which the eye is measured, -0.5 UI up."""
    return (np.arange(phases) / phases - 0.5) * unit


def eye(time, voltage, centers, bits, unit, phases=64):
    """Eye of a differential waveform whose bits are centred near the given times.

    Returns a dict: height (least 1 minus greatest 0 at the best phase), width (share of the UI
    over which the eye is open around the best phase, with the threshold free at each phase),
    phase (best sampling offset from the nominal centres, in UI) and heights (per phase, from
    -0.5 to 0.5 UI).
    """
    time, voltage = _finite("time", time), _finite("voltage", voltage)
    centers, bits = _finite("centers", centers), np.asarray(bits)
    if bits.size != centers.size or bits.size < 8 or not np.isin(bits, (0, 1)).all() or bits.min() == bits.max():
        raise MeasureError("the eye needs a centre for each of at least eight bits with both values")
    if not unit > 0:
        raise MeasureError("the unit interval must be positive")
    offsets = eye_offsets(unit, phases)
    if centers.min() + offsets[0] < time[0] or centers.max() + offsets[-1] > time[-1]:
        raise MeasureError("the waveform does not cover every bit of the eye")
    heights = np.empty(phases)
    for index, offset in enumerate(offsets):
        samples = np.interp(centers + offset, time, voltage)
        heights[index] = samples[bits == 1].min() - samples[bits == 0].max()

    # Flat-topped eyes: take the middle of the run of phases within 1% of the peak.
    best = int(np.argmax(heights))
    level = heights[best] - 0.01 * (heights.max() - heights.min())
    left, right = best, best
    while left - 1 >= 0 and heights[left - 1] >= level:
        left -= 1
    while right + 1 < phases and heights[right + 1] >= level:
        right += 1
    best = (left + right) // 2
    width = 0
    if heights[best] > 0:
        left, right = best, best
        while left - 1 >= 0 and heights[left - 1] > 0:
            left -= 1
        while right + 1 < phases and heights[right + 1] > 0:
            right += 1
        width = (right - left + 1) / phases
    return {"height": float(heights[best]), "width": float(width), "phase": float(offsets[best] / unit),
            "heights": heights}


def align(time, voltage, first_center, unit, bits, search=6):
    """The whole-bit shift (0 to search) at which the sign of voltage at the centres best matches bits.

    A waveform that matches no shift in at least 90% of the bits fails, so a wrong timing can't pass.
    """
    bits = np.asarray(bits)
    scores = []
    for shift in range(search + 1):
        centers = first_center + (np.arange(bits.size) + shift) * unit
        if centers[-1] > time[-1]:
            break
        scores.append(np.mean((np.interp(centers, time, voltage) > 0) == (bits == 1)))
    if not scores or max(scores) < 0.9:
        raise MeasureError(f"the waveform matches the bits in at most {max(scores, default=0):.0%} of them at any shift")
    return int(np.argmax(scores))


# Supplies

def energy_per_bit(time, current, volts, start, stop, bits):
    """Energy drawn from a supply between start and stop, over the bits sent in that time, in J.

    current is the current out of the supply (positive when it delivers power).
    """
    time, current = _finite("time", time), _finite("current", current)
    if not time[0] <= start < stop <= time[-1] or bits <= 0:
        raise MeasureError("the window must lie inside the run and hold at least one bit")
    inside = (time >= start) & (time <= stop)
    window = np.concatenate(([start], time[inside], [stop]))
    flow = np.interp(window, time, current)
    charge = np.sum((flow[1:] + flow[:-1]) / 2 * np.diff(window))
    return volts * charge / bits


# Delay lines

def step_figures(delays):
    """Largest step, reversals and range of a delay table in code order (any unit).

    A reversal is a code whose delay is not above the delay of the code below it.
    """
    delays = _finite("delays", delays)
    if delays.size < 2:
        raise MeasureError("a delay table needs two codes or more")
    steps = np.diff(delays)
    return {"step_max": float(steps.max()), "reversals": int(np.sum(steps <= 0)), "range": float(delays[-1] - delays[0])}


def edge_step_figures(rise, fall):
    """step_figures on both edges of a delay line whose rising and falling delays both matter.

    The largest step of either edge, the codes at which either edge does not move later, and the
    smaller of the two ranges.
    """
    rise, fall = _finite("rise", rise), _finite("fall", fall)
    if rise.size != fall.size or rise.size < 2:
        raise MeasureError("rise and fall tables need the same codes, two or more")
    steps = np.diff(np.vstack((rise, fall)), axis=1)
    return {"step_max": float(steps.max()), "reversals": int(np.sum(np.any(steps <= 0, axis=0))),
            "range": float(min(rise[-1] - rise[0], fall[-1] - fall[0]))}


# Channel

def s21_db(v_out, v_source):
    """S21 in dB between equal terminations, from the load voltage and the open source voltage."""
    v_out, v_source = np.asarray(v_out, dtype=complex), np.asarray(v_source, dtype=complex)
    if v_out.shape != v_source.shape or v_out.size == 0 or np.any(v_source == 0) or not np.all(np.isfinite(v_out)):
        raise MeasureError("S21 needs matching, finite load and nonzero source voltages")
    return 20 * np.log10(np.abs(2 * v_out / v_source))


def at_frequency(frequency, values, target):
    """values interpolated at target (log frequency), where the sweep covers it."""
    frequency, values = _finite("frequency", frequency), _finite("values", values)
    if not frequency[0] <= target <= frequency[-1] or frequency.size != values.size:
        raise MeasureError(f"the sweep does not cover {target:g} Hz")
    return float(np.interp(np.log(target), np.log(frequency), values))


def worst(values, larger_is_worse=True):
    """The worst of several figures, whatever their order."""
    values = _finite("values", values)
    return float(values.max() if larger_is_worse else values.min())


def matched_delay(launches, arrivals, unit, until=None):
    """Mean delay from each launch to the arrival that it causes.

    The first arrival belongs to the first launch, which fixes the whole-UI part; each later
    arrival is matched to the launch nearest to it less that delay. Every launch whose arrival
    is due before until must have one. Returns (mean, spread).
    """
    launches, arrivals = np.sort(_finite("launches", launches)), np.sort(_finite("arrivals", arrivals))
    if launches.size < 4 or arrivals.size < 4:
        raise MeasureError("a delay needs at least four launches and arrivals")
    first = arrivals[0] - launches[0]
    if first < 0:
        raise MeasureError("the first arrival comes before the first launch")
    matched = launches[np.argmin(np.abs(arrivals[:, None] - first - launches[None, :]), axis=1)]
    delays = arrivals - matched
    if np.any(np.abs(delays - first) > 0.5 * unit) or np.unique(matched).size < 0.9 * arrivals.size:
        raise MeasureError("the arrivals do not follow the launches one for one")
    due = launches[launches + first < (arrivals[-1] + 0.5 * unit if until is None else until)]
    if arrivals.size < due.size:
        raise MeasureError(f"{due.size - arrivals.size} launches are missing their arrivals")
    return float(delays.mean()), float(delays.max() - delays.min())


# Strobe pulses and their pairing

def transitions(time, voltage, level, band):
    """Rising and falling crossings of level by swings that pass level + band and level - band.

    A wiggle that stays inside the band is no transition. Each time is the crossing of level that lies
    between the two excursions. Returns (rises, falls).
    """
    time, voltage = _finite("time", time), _finite("voltage", voltage)
    if time.size != voltage.size or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match the voltage samples")
    if not band > 0:
        raise MeasureError("the band must be positive")
    state = np.where(voltage > level + band, 1, np.where(voltage < level - band, -1, 0))
    known = np.nonzero(state)[0]
    turns = np.nonzero(np.diff(state[known]) != 0)[0]
    rises, falls = [], []
    for start, stop in zip(known[turns], known[turns + 1]):
        segment = voltage[start:stop + 1] - level
        index = start + np.nonzero(segment[:-1] * segment[1:] <= 0)[0][-1]
        fraction = (level - voltage[index]) / (voltage[index + 1] - voltage[index])
        moment = time[index] + fraction * (time[index + 1] - time[index])
        (rises if state[stop] > 0 else falls).append(moment)
    return np.array(rises), np.array(falls)


def pulses(time, voltage, level, band):
    """(rises, falls) of whole pulses: a rise followed by a fall, within the trace."""
    rises, falls = transitions(time, voltage, level, band)
    whole = [(rise, falls[falls > rise][0]) for rise in rises if np.any(falls > rise)]
    return np.array([pair[0] for pair in whole]), np.array([pair[1] for pair in whole])


def regular_train(rises, unit, period=2):
    """Indices of the longest run of pulses that follow each other by one period, give or take a UI.

    The strobe pulses of a burst follow each other by one tCK. A pulse after a longer gap, such as the
    one the release of the strobe can make, stands outside the run.
    """
    rises = _finite("rises", rises)
    gaps = np.diff(rises)
    breaks = np.concatenate(([0], np.nonzero(np.abs(gaps - period * unit) >= unit)[0] + 1, [rises.size]))
    lengths = np.diff(breaks)
    best = int(np.argmax(lengths))
    if np.sum(lengths == lengths[best]) > 1:
        raise MeasureError("the strobe pulses form no single train")
    return np.arange(breaks[best], breaks[best + 1])


def pair_strobe(sent, inputs, outputs, unit):
    """Match strobe pulses sent, at the amplifier (in) and at the slicer clock (out).

    sent, inputs and outputs are (rises, falls) pairs. The amplifier is linear, so its pulses follow the
    sent ones one for one from the first. Pulses out are paired from the end of the burst, where the
    lines run steadily, so a pulse lost after the idle strobe leaves the first pulse in unpaired
    instead of shifting every pair by one tCK. Returns a dict: sent_index (of each pulse out), lost,
    extra, clock (rises of the paired pulses out), rise and fall (delay of each pulse out from its pulse in).
    """
    sent_rises, sent_falls = (_finite("sent", side) for side in sent)
    in_rises, in_falls = (_finite("pulses in", side) for side in inputs)
    out_rises, out_falls = (np.asarray(side, dtype=float) for side in outputs)
    if sent_rises.size < 4 or in_rises.size != sent_rises.size or in_falls.size != in_rises.size:
        raise MeasureError(f"{in_rises.size} pulses at the amplifier against {sent_rises.size} sent")
    lag = in_rises - sent_rises
    if lag[0] < 0 or np.any(np.abs(lag - lag[0]) > 0.5 * unit):
        raise MeasureError("the amplifier pulses do not follow the sent ones")
    if out_rises.size == 0 or out_falls.size != out_rises.size:
        return {"sent_index": np.array([], dtype=int), "lost": int(in_rises.size), "extra": 0,
                "clock": np.array([]), "rise": np.array([]), "fall": np.array([])}
    train = regular_train(out_rises, unit)
    count = train.size
    if count > in_rises.size:
        raise MeasureError(f"{count} pulses out against {in_rises.size} in")
    index = np.arange(in_rises.size - count, in_rises.size)
    rise = out_rises[train] - in_rises[index]
    fall = out_falls[train] - in_falls[index]
    steady = rise[1:] if count > 2 else rise
    if np.any(rise < 0) or np.any(np.abs(steady - np.median(steady)) > 0.25 * unit):
        raise MeasureError("the pulses out do not follow the pulses in one for one")
    return {"sent_index": index, "lost": int(in_rises.size - count), "extra": int(out_rises.size - count),
            "clock": out_rises[train], "rise": rise, "fall": fall}


def write_faults(write_rises, clock_rises, sent_index, unit, count, first=2, every=4, period=2):
    """Write edges missing, extra or caused by the wrong strobe edge, and the sent edge behind each.

    Each write edge is caused by the last paired clock rise less than one tCK before it, and the burst
    must have exactly one from each sent rising edge first + k * every (counted from 0, the first preamble
    edge). A write edge with no such clock rise has cause -1. A write edge on the wrong strobe edge is one
    fault, and so is each edge missing or extra.
    """
    write_rises = np.sort(np.asarray(write_rises, dtype=float))
    clock_rises, sent_index = np.asarray(clock_rises, dtype=float), np.asarray(sent_index, dtype=int)
    if clock_rises.size != sent_index.size or not count >= 1 or not unit > 0:
        raise MeasureError("write edges need the paired clock rises, the UI and a count")
    expected = list(first + every * np.arange(count))
    causes = []
    for moment in write_rises:
        before = np.nonzero((clock_rises < moment) & (clock_rises > moment - period * unit))[0]
        causes.append(int(sent_index[before[-1]]) if before.size else -1)
    matched = 0
    for cause in causes:
        if cause in expected:
            expected.remove(cause)
            matched += 1
    return int(max(len(causes), count) - matched), causes



def changes_after(time, traces, moment, level, band):
    """Transitions of any of the traces later than moment, counted over all of them."""
    if len(traces) == 0:
        raise MeasureError("no traces to count changes on")
    return int(sum(np.sum(np.concatenate(transitions(time, trace, level, band)) > moment) for trace in traces))

# Channel pulse response in both domains

def pulse_from_response(time, source, frequency, response, points=2 ** 15):
    """Far-end pulse response from the channel's transfer function, by inverse FFT.

    time and source are the open source voltage of a transient run, which must start and end at rest.
    frequency is a uniform sweep from 0 or from its own step (the DC point is then the first point's
    real part), and response is the far-end voltage over the source voltage at each frequency. Above
    the sweep the response is taken as zero. Returns the far-end voltage at time.
    """
    time, source = _finite("time", time), _finite("source", source)
    frequency = _finite("frequency", frequency)
    response = np.asarray(response, dtype=complex)
    if time.size != source.size or time.size < 2 or np.any(np.diff(time) <= 0):
        raise MeasureError("time must rise strictly and match the source samples")
    if response.shape != frequency.shape or frequency.size < 16 or not np.all(np.isfinite(response)):
        raise MeasureError("the response needs a finite value at each of at least 16 frequencies")
    step = frequency[1] - frequency[0]
    if not step > 0 or np.any(np.abs(np.diff(frequency) - step) > 1e-6 * step) or \
            not (abs(frequency[0]) < 1e-6 * step or abs(frequency[0] - step) < 1e-6 * step):
        raise MeasureError("the sweep must be uniform and start at zero or at its own step")
    peak = np.max(np.abs(source))
    if not peak > 0 or abs(source[0]) > 1e-3 * peak or abs(source[-1]) > 1e-3 * peak:
        raise MeasureError("the source pulse must start and end at rest")
    span = 1 / step
    if time[-1] - time[0] > span:
        raise MeasureError("the transient run is longer than the sweep step resolves")
    grid = time[0] + np.arange(points) * span / points
    spectrum = np.fft.rfft(np.interp(grid, time, source, right=0.0))
    bins = np.arange(spectrum.size) * step
    inside = bins <= frequency[-1]
    gain = np.zeros(spectrum.size, dtype=complex)
    gain[inside] = np.interp(bins[inside], frequency, response.real) + 1j * np.interp(bins[inside], frequency,
                                                                                       response.imag)
    if frequency[0] > 0:
        gain[0] = response[0].real
    far = np.fft.irfft(spectrum * gain, n=points)
    return np.interp(time, grid, far)


def domain_error(time, far_end, predicted):
    """Largest difference between two far-end waveforms, as a share of the first one's peak."""
    far_end, predicted = _finite("far end", far_end), _finite("predicted", predicted)
    if far_end.shape != predicted.shape or far_end.shape != np.shape(time):
        raise MeasureError("both waveforms need a sample at each time")
    peak = np.max(np.abs(far_end))
    if not peak > 0:
        raise MeasureError("the far end shows no pulse")
    return float(np.max(np.abs(far_end - predicted)) / peak)


# Characterisation

def step_response(time, signal, launch, length, step, reference=None, before=200e-12):
    """Change of signal after a transition launched at launch, on a grid of step from 0 to length.

    The level is taken as the mean over the before seconds ahead of the launch. A reference launch, where
    nothing changes, gives the periodic ripple that a clocked load leaves on the signal, and it is taken out.
    """
    time, signal = _finite("time", time), _finite("signal", signal)
    if time.size != signal.size or not step > 0 or not length > step:
        raise MeasureError("a step response needs matching samples, a positive step and a longer length")
    grid = np.arange(int(round(length / step))) * step

    def window(start):
        if start - before < time[0] or start + grid[-1] > time[-1]:
            raise MeasureError(f"the run does not cover {start - before:.4g} s to {start + grid[-1]:.4g} s")
        level = np.interp(np.linspace(start - before, start, 21), time, signal).mean()
        return np.interp(start + grid, time, signal) - level

    response = window(launch)
    if reference is not None:
        response = response - window(reference)
    return grid, response


def paired_delays(launches, arrivals, longest):
    """Delay from each launch to its own arrival, pairing them in order.

    Every launch must have exactly one arrival, each within longest of it and before the next arrival, so
    a lost or extra edge fails instead of shifting the pairing by one.
    """
    launches, arrivals = np.sort(_finite("launches", launches)), np.sort(_finite("arrivals", arrivals))
    if launches.size != arrivals.size:
        raise MeasureError(f"{launches.size} edges launched and {arrivals.size} arrived")
    delays = arrivals - launches
    if np.any(delays <= 0) or np.any(delays > longest):
        raise MeasureError(f"a delay lies outside 0 to {longest:.3g} s, so an edge is lost or extra")
    return delays


def settling_time(time, value, start, period, tolerance):
    """Time after start from which every period's mean stays within tolerance of the last period's mean.

    The run must stay settled over its second half at least, or it is too short to tell.
    """
    time, value = _finite("time", time), _finite("value", value)
    edges = np.arange(start, time[-1] - period / 2, period)
    if edges.size < 4:
        raise MeasureError("the run holds fewer than four periods after the start")
    means = []
    for left in edges:
        grid = np.linspace(left, min(left + period, time[-1]), 41)
        means.append(np.interp(grid, time, value).mean())
    means = np.array(means)
    outside = np.nonzero(np.abs(means - means[-1]) > tolerance)[0]
    settled = 0.0 if outside.size == 0 else edges[outside[-1]] + period - start
    if settled > (time[-1] - start) / 2:
        raise MeasureError(f"still moving {settled:.3g} s after the start, past half the run")
    return float(settled)


def noise_rms(frequency, density):
    """Total rms from a noise density in units per root hertz, trapezoidal in frequency."""
    frequency, density = _finite("frequency", frequency), _finite("density", density)
    if frequency.size != density.size or frequency.size < 2 or np.any(np.diff(frequency) <= 0) or np.any(density < 0):
        raise MeasureError("a noise spectrum needs rising frequencies and non-negative densities")
    power = density ** 2
    return float(np.sqrt(np.sum((power[1:] + power[:-1]) / 2 * np.diff(frequency))))


def first_crossing_after(time, signal, level, start, rising):
    """The first crossing of level after start."""
    found = crossings(time, signal, level, rising)
    found = found[found > start]
    if not found.size:
        raise MeasureError(f"no crossing of {level:g} after {start:.4g} s")
    return float(found[0])


def slot_delays(launches, through, arrivals, slots, offset, longest):
    """Per-code delays of two delay lines in series whose codes step in slots.

    launches are the input edges, through their crossings between the lines and arrivals the output edges,
    every one of them paired in order. slots gives, for each code slot, its start and a time at or just
    before the launch to time, and the second line's code changes offset after the first's. An edge is used only if it crossed each
    line while that line's code held. Returns (first line delays, second line delays), one for each slot.
    """
    launches = np.sort(_finite("launches", launches))
    through = launches + paired_delays(launches, through, longest)
    arrivals = through + paired_delays(through, arrivals, longest)
    starts = [start for start, _ in slots] + [np.inf]
    first, second = [], []
    for index, (start, launch) in enumerate(slots):
        later = np.nonzero(launches >= launch)[0]
        if not later.size or launches[later[0]] - launch > 0.25 * (starts[index + 1] - start):
            raise MeasureError(f"no edge was launched soon after {launch:.4g} s")
        which = int(later[0])
        if not start <= launches[which] < through[which] < starts[index + 1]:
            raise MeasureError(f"the edge of slot {index} was in the first line while its code changed")
        if not start + offset <= through[which] < arrivals[which] < starts[index + 1] + offset:
            raise MeasureError(f"the edge of slot {index} was in the second line while its code changed")
        first.append(through[which] - launches[which])
        second.append(arrivals[which] - through[which])
    return np.array(first), np.array(second)


def code_table(codes, delays, width, segment_bits=3):
    """Delay at every code, relative to code 0, from the codes measured.

    Every thermometer segment is measured, and every binary pattern at the lowest and at the highest
    segment; a pattern's share is taken as moving in a straight line between the two. Returns the table
    and the largest miss of the table at the codes measured.
    """
    measured = {}
    for code, delay in zip(codes, delays):
        measured.setdefault(code, []).append(delay)
    mean = {code: float(np.mean(values)) for code, values in measured.items()}
    patterns = 1 << segment_bits
    top = (1 << (width - segment_bits)) - 1
    needed = [*range(patterns), *[segment * patterns for segment in range(1, top + 1)],
              *[top * patterns + low for low in range(patterns)]]
    missing = [code for code in needed if code not in mean]
    if missing:
        raise MeasureError(f"no delay measured at codes {missing}")
    table = np.zeros(1 << width)
    for code in range(1 << width):
        segment, low = divmod(code, patterns)
        bottom = mean[low] - mean[0]
        upper = mean[top * patterns + low] - mean[top * patterns]
        table[code] = mean[segment * patterns] - mean[0] + bottom + (upper - bottom) * segment / top
    miss = max(abs(value - mean[0] - table[code]) for code, values in measured.items() for value in values)
    return table, miss


def monotone(table, least_step=0.01):
    """The nearest rising table, by pooling adjacent codes that fall, and the largest move it made.

    A line's delay can't fall with its code, so a fall in a table built from stepped measurements is
    their error. Pooled codes are spread by least_step each about their mean so the table still rises.
    Returns (table, largest move).
    """
    values = _finite("table", table)
    blocks = []
    for value in values:
        blocks.append([value, 1])
        while len(blocks) > 1 and blocks[-2][0] / blocks[-2][1] >= blocks[-1][0] / blocks[-1][1]:
            total, count = blocks.pop()
            blocks[-1][0] += total
            blocks[-1][1] += count
    pooled = []
    for total, count in blocks:
        pooled += list(total / count + least_step * (np.arange(count) - (count - 1) / 2))
    pooled = np.array(pooled)
    return pooled, float(np.max(np.abs(pooled - values)))


# Bit compare of the lane

def compare_read(sent, groups, slip):
    """(errors, bits, missing) of one read against the groups written, framed at the slip.

    Every bit sent is compared. A bit that falls past the last group written is missing, and a missing
    bit counts as an error.
    """
    sent = list(sent)
    if not 0 <= slip <= 15:
        raise MeasureError(f"slip {slip} lies outside 0 to 15")
    stream = groups_to_stream(groups)
    if any(a not in (0, 1) for a in sent) or any(b not in (0, 1) for b in stream):
        raise MeasureError("bits must be 0 or 1")
    received = unslip(stream, slip, len(sent))
    missing = sum(b is None for b in received)
    wrong = sum(a != b for a, b in zip(sent, received) if b is not None)
    return wrong + missing, len(sent), missing


def groups_expected(bits):
    """Groups that a read of so many bits writes: 3 for an isolated BL16 burst, 2k + 1 for k seamless bursts."""
    if bits <= 0 or bits % 16:
        raise MeasureError("a read is a whole number of BL16 bursts")
    return bits // 8 + 1


# Lane timing and framing

def transition_launches(start, bits, unit, skew=0.0):
    """Launch times of the transitions of an NRZ burst that starts from 0 and returns to 0 after it."""
    levels = np.concatenate(([0], np.asarray(bits, dtype=int), [0]))
    if not np.isin(levels, (0, 1)).all():
        raise MeasureError("bits must be 0 or 1")
    changes = np.nonzero(np.diff(levels))[0]
    return start + skew + changes * unit


def data_delay(time, signal, launches, longest):
    """Mean delay from each DQ transition's launch to its crossing of zero at the CTLE output.

    Every transition must show exactly one crossing, so an output that misses or adds one fails.
    """
    launches = _finite("launches", launches)
    if launches.size < 4:
        raise MeasureError("a data delay needs four transitions or more")
    both = np.sort(np.concatenate([crossings(time, signal, 0.0, rising) for rising in (True, False)]))
    inside = both[(both > launches[0]) & (both < launches[-1] + longest)]
    return float(np.mean(paired_delays(launches, inside, longest)))


def strobe_delay(launches, arrivals, unit, settle=0):
    """Mean delay from each strobe edge sent to its slicer clock edge, leaving out the first settle edges.

    The arrivals are counted from the first launch to the last launch's delay and half a UI more, and every
    launch must have one, so a lost or extra pulse fails instead of pairing the edges one period off. The
    first edges after an idle strobe come late through the channel's long tail, so they can be left out of
    the mean and of the spread check.
    """
    launches = np.sort(_finite("launches", launches))
    arrivals = np.sort(np.asarray(arrivals, dtype=float))
    arrivals = arrivals[arrivals > launches[0]]
    if not arrivals.size:
        raise MeasureError("no clock edge follows the first strobe edge")
    first = arrivals[0] - launches[0]
    arrivals = arrivals[arrivals < launches[-1] + first + unit / 2]
    delays = paired_delays(launches, arrivals, first + unit)[settle:]
    if not delays.size:
        raise MeasureError("no edge is left after the settling ones")
    if delays.max() - delays.min() > unit / 4:
        raise MeasureError("the strobe delays spread over more than a quarter UI, so the edges don't pair")
    return float(np.mean(delays))


def sample_groups(time, write_clock, bits, level, window, delay=0.5e-9, hold=2.0e-9):
    """The groups that a FIFO would take: q0..q7 read delay after each write clock rise in the window.

    bits is the list of the eight q waveforms, q0 first. Returns (edges, groups, unsteady), where unsteady
    counts the q samples that moved within 0.2 ns before to hold after their write edge.
    """
    if len(bits) != 8:
        raise MeasureError("a group has eight bits")
    time = _finite("time", time)
    edges = crossings(time, write_clock, level, True)
    edges = edges[(edges > window[0]) & (edges < window[1])]
    groups, unsteady = [], 0
    for edge in edges:
        group = []
        for wave in bits:
            value = np.interp(edge + delay, time, wave) > level
            group.append(int(value))
            near = (time > edge - 0.2e-9) & (time < edge + hold)
            unsteady += int(np.any((wave[near] > level) != value))
        groups.append(group)
    return edges, groups, unsteady


def placement(edges, best, unit):
    """Mean place of clock edges against the best sampling phase, in UI wrapped to -0.5 to 0.5."""
    edges = _finite("edges", edges)
    offsets = ((edges - best) / unit + 0.5) % 1 - 0.5
    return float(np.mean(offsets))


def lane_codes(trained, bit=7):
    """The codes of the lane's bit among those that training found for the byte."""
    try:
        codes = {"term_en": 31, "vref_code": int(trained["vref_code"]), "dqs_code": int(trained["dqs_code"]),
                 "deskew_code": int(trained[f"deskew_code_{bit}"]), "slip": int(trained[f"slip_{bit}"])}
    except KeyError as missing:
        raise MeasureError(f"training gave no {missing}") from None
    limits = {"vref_code": 63, "dqs_code": 63, "deskew_code": 31, "slip": 15}
    for name, top in limits.items():
        if not 0 <= codes[name] <= top:
            raise MeasureError(f"{name} = {codes[name]} lies outside 0 to {top}")
    return codes


def error_pct(model, reference):
    """Model against reference, in percent of the reference."""
    if not reference > 0:
        raise MeasureError("the reference must be positive")
    return float(100.0 * abs(model - reference) / reference)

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

def eye(time, voltage, centers, bits, unit, phases=64):
    """Eye of a differential waveform whose bits are centred near the given times.

    Returns a dict: height (least 1 minus greatest 0 at the best phase), width (share of the UI
    over which the eye is open, around the best phase), phase (best sampling offset from the
    nominal centres, in UI) and heights (per phase, from -0.5 to 0.5 UI).
    """
    time, voltage = _finite("time", time), _finite("voltage", voltage)
    centers, bits = _finite("centers", centers), np.asarray(bits)
    if bits.size != centers.size or bits.size < 8 or not np.isin(bits, (0, 1)).all() or bits.min() == bits.max():
        raise MeasureError("the eye needs a centre for each of at least eight bits with both values")
    if not unit > 0:
        raise MeasureError("the unit interval must be positive")
    offsets = (np.arange(phases) / phases - 0.5) * unit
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

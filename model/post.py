#!/usr/bin/env python3
"""Figures of a bench deck's run, from the tables that the deck wrote in its run folder."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from model import measure  # noqa: E402
from model.measure import MeasureError  # noqa: E402

UNIT = 625e-12


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise MeasureError("SIGNOFF_DIR is not set")
    return Path(place)


def columns(name):
    """Header names and numbers of a table in the run folder."""
    path = folder() / name
    if not path.is_file():
        raise MeasureError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = [word.lower() for word in lines[0].split()]
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise MeasureError(f"{path}: {error}") from None
    return path, names, data


def table(name):
    path, names, data = columns(name)
    if data.shape[1] != len(names) or data.shape[0] < 2:
        raise MeasureError(f"{path} does not hold the columns named in its header")
    return {name: data[:, index] for index, name in enumerate(names)}


# Each path runs from its own pad crossing to its own output crossing, so the drivers and lines that
# feed the pads stay out of the comparison.
PATHS = {"dq": ("v(dq)", "v(xfront.vref_filtered)", "v(xfront.outp)", "v(xfront.outn)"),
         "dqs": ("v(dqs_t)", "v(dqs_c)", "v(amp_p)", "v(amp_n)")}
SETTLED = 10e-9


def paired_delay(time, source, output, start, until):
    """Mean and spread of the delay from each crossing of source between start and until to the output's.

    Each input crossing is paired with the nearest output crossing of the same direction. Those come at least
    two UIs apart, so a pad crossing that channel loss moves by a large part of a UI still finds its own. The
    delay may be negative, because an equalised output can cross before a slow pad tail reaches its level.
    """
    delays = []
    for rising in (True, False):
        launches = measure.crossings(time, source, 0.0, rising)
        launches = launches[(launches >= start) & (launches <= until)]
        arrivals = measure.crossings(time, output, 0.0, rising)
        if launches.size < 2 or arrivals.size == 0:
            raise MeasureError("a delay needs launches and arrivals in both directions")
        nearest = np.argmin(np.abs(arrivals[None, :] - launches[:, None]), axis=1)
        if np.any(np.abs(arrivals[nearest] - launches) > UNIT) or np.unique(nearest).size != nearest.size:
            raise MeasureError("the output crossings do not follow the input crossings one for one")
        if nearest[-1] - nearest[0] + 1 != nearest.size:
            raise MeasureError("an output crosses with no input crossing to cause it")
        delays.append(arrivals[nearest] - launches)
    delays = np.concatenate(delays)
    return float(delays.mean()), float(delays.max() - delays.min())


def tracking():
    """DQS amplifier delay less DQ CTLE delay, each from the crossing of its own inputs, over every transition.

    Also the differential swing of each output, from its 1st to its 99th percentile.
    """
    data = table("tracking.txt")
    missing = [name for names in PATHS.values() for name in names if name not in data]
    if missing:
        raise MeasureError(f"tracking.txt has no column {', '.join(missing)}")
    time = data["time"]
    delays, swings = {}, {}
    for name, (positive_in, negative_in, positive_out, negative_out) in PATHS.items():
        delays[name] = paired_delay(time, data[positive_in] - data[negative_in],
                                    data[positive_out] - data[negative_out], SETTLED, time[-1] - UNIT)
        output = (data[positive_out] - data[negative_out])[time > SETTLED]
        swings[name] = np.percentile(output, 99) - np.percentile(output, 1)
    return {"dq_dqs_ps": (delays["dqs"][0] - delays["dq"][0]) * 1e12, "dq_delay_ps": delays["dq"][0] * 1e12,
            "dqs_delay_ps": delays["dqs"][0] * 1e12, "dq_spread_ps": delays["dq"][1] * 1e12,
            "dq_swing_mv": swings["dq"] * 1e3, "dqs_swing_mv": swings["dqs"] * 1e3}


def complex_table(name):
    """A wrdata table of complex vectors: the scale, then a real and an imaginary column for each name."""
    path, names, data = columns(name)
    if data.shape[1] != len(names) or len(names) % 2 == 0 or names[1::2] != names[2::2] or data.shape[0] < 2:
        raise MeasureError(f"{path} does not hold a scale and complex columns")
    table = {names[0]: data[:, 0]}
    for index in range(1, len(names), 2):
        table[names[index]] = data[:, index] + 1j * data[:, index + 1]
    return table


def channel():
    """Loss and far-end crosstalk at 800 MHz, and the pulse response in both domains.

    The ac sources are 2 V behind 40 ohm, with 40 ohm loads.
    """
    data = complex_table("channel.txt")
    frequency = data["frequency"]

    def s21(name):
        return measure.at_frequency(frequency, measure.s21_db(data[name], np.full(frequency.size, 2.0)), 800e6)

    # the transient pulse against the inverse FFT of the same source's through response
    sweep = complex_table("channel_lin.txt")
    pulse = table("pulse.txt")
    for name, place in (("v(thru_out)", sweep), ("v(thru_src)", pulse), ("v(thru_out)", pulse)):
        if name not in place:
            raise MeasureError(f"the channel tables have no column {name}")
    predicted = measure.pulse_from_response(pulse["time"], pulse["v(thru_src)"], sweep["frequency"],
                                            sweep["v(thru_out)"] / 2.0)
    error = measure.domain_error(pulse["time"], pulse["v(thru_out)"], predicted)

    return {"loss_db": -s21("v(thru_out)"), "fext_db": [s21("v(agg1_out)"), s21("v(agg2_out)")],
            "line_loss_db": -s21("v(line_out)"), "pulse_ifft_error_pct": 100 * error}


def delay_line():
    """Steps, reversals and range of a delay line over every code, both edges, its duty-cycle distortion, its
    supply current and the worst first pulse after idle.

    Both edges are judged because slicer A samples on the rising strobe edge and slicer B on the falling one.
    """
    data = table("delays.txt")
    for name in ("code", "rise_ps", "fall_ps", "idd_ua"):
        if name not in data:
            raise MeasureError(f"delays.txt has no column {name}")
    codes = data["code"]
    if not np.array_equal(codes, np.arange(codes.size)):
        raise MeasureError("delays.txt does not hold every code in order")
    figures = measure.edge_step_figures(data["rise_ps"], data["fall_ps"])
    skew = data["rise_ps"] - data["fall_ps"]
    result = {"step_max_ps": figures["step_max"], "reversals": figures["reversals"], "range_ps": figures["range"],
              "mean_step_ps": figures["range"] / (codes.size - 1),
              "delay0_ps": (data["rise_ps"][0] + data["fall_ps"][0]) / 2, "dcd_ps": measure.worst(np.abs(skew[[0, -1]])),
              "line_current_ua": measure.worst(data["idd_ua"])}
    if "skew_up_ps" in data and "skew_down_ps" in data:
        result["clk_skew_ps"] = measure.worst(np.abs(np.concatenate((data["skew_up_ps"], data["skew_down_ps"]))))
    result["first_pulse_loss_ps"] = first_pulse_loss()
    return result


def first_pulse_loss():
    """The first-pulse loss of largest size, sign kept, from the bursts after idle in first.txt."""
    data = table("first.txt")
    if "loss_ps" not in data:
        raise MeasureError("first.txt has no column loss_ps")
    losses = data["loss_ps"]
    if not np.all(np.isfinite(losses)):
        raise MeasureError("first.txt holds a loss that is not a number")
    return float(losses[np.argmax(np.abs(losses))])


def strobe_run(data, vdd):
    """Pulses, pairing, delays and write edges of one strobe run."""
    outputs_q = [f"v(q{bit})" for bit in range(8)]
    for name in ["time", "sent", "amp", "v(xlane.gate_open)", "v(xlane.clk)", "v(wclk)", "clear"] + outputs_q:
        if name not in data:
            raise MeasureError(f"a strobe table has no column {name}")
    time = data["time"]
    sent = measure.pulses(time, data["sent"], 0.0, 0.25 * np.max(np.abs(data["sent"])))

    # pulses in: the amplifier's first pulses after the gate opens, one for each pulse sent. The gate's
    # power-up state is unknown, and the logic clears it before every arm, so only an opening after the
    # clear counts.
    cleared = measure.transitions(time, data["clear"], vdd / 2, 0.3 * vdd)[1]
    if cleared.size == 0:
        raise MeasureError("the clear pulse never ended")
    opened, closed = measure.transitions(time, data["v(xlane.gate_open)"], vdd / 2, 0.3 * vdd)
    opened = opened[opened > cleared[-1]]
    if opened.size == 0:
        raise MeasureError("the gate never opened after the clear")
    start = opened[0]
    stop = closed[closed > start][0] if np.any(closed > start) else time[-1]
    window = (time >= start) & (time <= stop)
    amp = measure.pulses(time, data["amp"], 0.0, 0.25 * np.max(np.abs(data["amp"][window])))
    inside = (amp[0] > start) & (amp[0] < stop)
    count = sent[0].size
    inputs = (amp[0][inside][:count], amp[1][inside][:count])

    outputs = measure.pulses(time, data["v(xlane.clk)"], vdd / 2, 0.3 * vdd)
    pairs = measure.pair_strobe(sent, inputs, outputs, UNIT)
    # Write edges count from the end of the clear. The first clear after power-up can raise wclk, and the
    # FIFO holds its write side in reset until that clear is over.
    writes = measure.transitions(time, data["v(wclk)"], vdd / 2, 0.3 * vdd)[0]
    writes = writes[writes > cleared[-1]]
    faults, causes = measure.write_faults(writes, pairs["clock"], pairs["sent_index"], UNIT, len(range(2, count, 4)))

    # The release of the strobe can leave a pulse after the postamble. Whatever it clocks must not reach q
    # once the burst's last group is written.
    last_write = writes[-1] if writes.size else cleared[-1]
    late_q = measure.changes_after(time, [data[name] for name in outputs_q], last_write, vdd / 2, 0.3 * vdd)

    # delays of the steady pulses, since the line benches judge the first pulse after idle
    rise = float(np.median(pairs["rise"][1:])) if pairs["rise"].size > 1 else float("nan")
    fall = float(np.median(pairs["fall"][1:])) if pairs["fall"].size > 1 else float("nan")
    index = pairs["sent_index"]
    return {"lost": pairs["lost"], "extra": pairs["extra"], "faults": faults, "causes": causes, "late_q": late_q,
            "clear_writes": int(np.sum(writes <= cleared[-1])),
            "rise": rise, "fall": fall, "delay": (rise + fall) / 2,
            "m": int(np.floor(max(rise, fall) / UNIT)) if np.isfinite(rise + fall) else -1,
            "out_rise": pairs["clock"] - sent[0][index], "out_fall": outputs[1][np.isin(outputs[0], pairs["clock"])]
            - sent[1][index], "index": index}


def strobe():
    """Strobe path delay and whole-UI offset at the code corners, pulses lost, write edges, and the short start.

    Each run's table holds its own codes. The run with settle > 0 is the long one that settled the bias, and
    every short run with its codes, start and lead of ref_clk must repeat its timing.
    """
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    names = sorted(folder().glob("strobe_*.txt"))
    if not names:
        raise MeasureError("no strobe run wrote its table")
    runs = []
    for path in names:
        data = table(path.name)
        settings = {}
        for key, name in (("dqs", "dqs_code"), ("dsk", "deskew_code"), ("drop", "drop"), ("start_high", "start_high"),
                          ("settle", "settle_time"), ("lead", "lead_time"), ("runs", "run_count")):
            if name not in data or np.ptp(data[name]) != 0:
                raise MeasureError(f"{path.name} has no constant column {name}")
            settings[key] = float(data[name][0])
        result = strobe_run(data, vdd)
        result.update(settings)
        runs.append(result)
        print(f"run {path.stem}: dqs {settings['dqs']:.0f} deskew {settings['dsk']:.0f} drop_ns "
              f"{settings['drop'] * 1e9:.0f} start_high {settings['start_high']:.0f} settle_ns {settings['settle'] * 1e9:.0f}"
              f" lead_ns {settings['lead'] * 1e9:.0f} lost {result['lost']} extra {result['extra']} write_faults {result['faults']} write_edges_in_clear "
              f"{result['clear_writes']} q_changes_after_write {result['late_q']} write_causes "
              f"{result['causes']} delay_ps {result['delay'] * 1e12:.1f} m {result['m']}")
    if len(runs) != runs[0]["runs"]:
        raise MeasureError(f"{len(runs)} strobe tables against {runs[0]['runs']:.0f} runs")

    figures = {"pulses_lost": sum(run["lost"] for run in runs), "pulses_extra": sum(run["extra"] for run in runs),
               "wclk_faults": sum(run["faults"] for run in runs), "late_q_changes": sum(run["late_q"] for run in runs)}
    short = [run for run in runs if run["settle"] == 0]

    # whole-UI offset at each code corner, and the largest
    corners = {}
    for run in short:
        key = (int(run["dqs"]), int(run["dsk"]))
        if not np.isfinite(run["delay"]):
            raise MeasureError(f"no steady pulse came through at DQS code {key[0]}, deskew code {key[1]}")
        corners.setdefault(key, []).append(run)
    if set(corners) != {(0, 0), (63, 0), (0, 31), (63, 31)}:
        raise MeasureError(f"the runs cover the code corners {sorted(corners)}, not the four")
    for (dqs, dsk), group in sorted(corners.items()):
        figures[f"m_dqs{dqs}_dsk{dsk}"] = max(run["m"] for run in group)
    figures["m"] = max(figures[f"m_dqs{dqs}_dsk{dsk}"] for dqs, dsk in corners)

    # joint reach of the DQS line and the deskew, and room for 100 ps of skew around the mid-eye target
    delay = {key: float(np.mean([run["delay"] for run in group])) for key, group in corners.items()}
    low, high = delay[(0, 0)], delay[(63, 31)]
    middle_m = np.floor((low + high) / 2 / UNIT)
    target = (middle_m + 0.5) * UNIT
    room = min(target - 100e-12 - low, high - target - 100e-12)
    figures.update({"delay0_ps": low * 1e12, "line_range_ps": (delay[(63, 0)] - low) * 1e12,
                    "deskew_range_ps": (delay[(0, 31)] - low) * 1e12, "reach_ps": (high - low) * 1e12,
                    "target_place": (target - low) / (high - low), "skew_room_ps": room * 1e12})

    # first write edge of the burst started from a strobe driven high, in UI from the third sent edge
    started = [run for run in short if run["start_high"] > 0]
    if len(started) != 1:
        raise MeasureError("one run must start with the strobe driven high")
    causes = [cause for cause in started[0]["causes"] if cause >= 0]
    if not causes:
        raise MeasureError("the run started high made no write edge that follows a strobe pulse")
    figures["first_wclk_shift_ui"] = 2 * abs(causes[0] - 2)

    # the short start from the settled bias against the long run
    longs = [run for run in runs if run["settle"] > 0]
    if len(longs) != 1:
        raise MeasureError("one run must be the long settling run")
    # The arm drop comes after the last strobe edge, so every short run at the long run's codes and with its
    # lead of ref_clk after the start is its twin.
    twins = [run for run in short if all(run[name] == longs[0][name] for name in ("dqs", "dsk", "start_high", "lead"))]
    if not twins:
        raise MeasureError("the long run has no short twin with the same codes and lead")

    # the first pulse after idle and the steady pulses, each edge, timed from the edges sent
    def timing(run, chosen):
        return np.array([run[side][chosen][0] for side in ("out_rise", "out_fall")] +
                        [np.median(run[side][chosen][1:]) for side in ("out_rise", "out_fall")])

    errors = []
    for twin in twins:
        common, in_long, in_short = np.intersect1d(longs[0]["index"], twin["index"], return_indices=True)
        if common.size < 3:
            raise MeasureError("the long run and a short twin share too few paired pulses")
        errors.append(np.max(np.abs(timing(twin, in_short) - timing(longs[0], in_long))))
    figures["start_error_ps"] = 1e12 * float(max(errors))
    return figures


BENCHES = {"tracking": tracking, "channel": channel, "delay": delay_line, "strobe": strobe}


def main(argv):
    if len(argv) != 1 or argv[0] not in BENCHES:
        print(f"usage: post.py {'|'.join(BENCHES)}", file=sys.stderr)
        return 2
    try:
        figures = BENCHES[argv[0]]()
    except MeasureError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        for one in value if isinstance(value, list) else [value]:
            print(f"{name} = {one:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

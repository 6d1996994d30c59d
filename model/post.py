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
    """Loss and far-end crosstalk at 800 MHz. The ac sources are 2 V behind 40 ohm, 40 ohm loads."""
    data = complex_table("channel.txt")
    frequency = data["frequency"]

    def s21(name):
        return measure.at_frequency(frequency, measure.s21_db(data[name], np.full(frequency.size, 2.0)), 800e6)

    return {"loss_db": -s21("v(thru_out)"), "fext_db": [s21("v(agg1_out)"), s21("v(agg2_out)")],
            "line_loss_db": -s21("v(line_out)")}


def delay_line():
    """Steps, reversals and range of a delay line over every code, both edges, and its duty-cycle distortion.

    Both edges are judged because slicer A samples on the rising strobe edge and slicer B on the falling one.
    """
    data = table("delays.txt")
    for name in ("code", "rise_ps", "fall_ps"):
        if name not in data:
            raise MeasureError(f"delays.txt has no column {name}")
    codes = data["code"]
    if not np.array_equal(codes, np.arange(codes.size)):
        raise MeasureError("delays.txt does not hold every code in order")
    figures = measure.edge_step_figures(data["rise_ps"], data["fall_ps"])
    skew = data["rise_ps"] - data["fall_ps"]
    result = {"step_max_ps": figures["step_max"], "reversals": figures["reversals"], "range_ps": figures["range"],
              "delay0_ps": (data["rise_ps"][0] + data["fall_ps"][0]) / 2, "dcd_ps": measure.worst(np.abs(skew[[0, -1]]))}
    if "skew_up_ps" in data and "skew_down_ps" in data:
        result["clk_skew_ps"] = measure.worst(np.abs(np.concatenate((data["skew_up_ps"], data["skew_down_ps"]))))
    return result


BENCHES = {"tracking": tracking, "channel": channel, "delay": delay_line}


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

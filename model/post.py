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


def both_edges(time, voltage, level):
    return np.sort(np.concatenate([measure.crossings(time, voltage, level, rising) for rising in (True, False)]))


def tracking():
    """DQS amplifier delay less DQ CTLE delay, each from its driver's input, over every transition."""
    data = table("tracking.txt")
    vdd = float(os.environ.get("SIGNOFF_VDD", "nan"))
    if not np.isfinite(vdd):
        raise MeasureError("SIGNOFF_VDD is not set")
    time = data["time"]
    until = time[-1] - 1e-9
    delays = {}
    for name, launch, positive, negative in (("dq", "v(dq_data)", "v(xlane.xfront.outp)", "v(xlane.xfront.outn)"),
                                             ("dqs", "v(dqs_t_data)", "v(xlane.amp_p)", "v(xlane.amp_n)")):
        launches = both_edges(time, data[launch], vdd / 2)
        arrivals = both_edges(time, data[positive] - data[negative], 0.0)
        delays[name] = measure.matched_delay(launches[launches < until], arrivals, UNIT, until=until)
    return {"dq_dqs_ps": (delays["dqs"][0] - delays["dq"][0]) * 1e12, "dq_delay_ps": delays["dq"][0] * 1e12,
            "dqs_delay_ps": delays["dqs"][0] * 1e12, "dq_spread_ps": delays["dq"][1] * 1e12}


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

"""The model's parameter file: one line a figure, its name, its count of values and the values."""

import sys
from pathlib import Path

import numpy as np

# Names the model needs, with their counts (0: any count of at least two). Every other line is for the record.
REQUIRED = {
    "unit_ps": 1, "step_ps": 1, "out_low_v": 1, "vref_char_code": 1, "vref_gain": 1, "vref_tau_ns": 1,
    "noise_mv": 1, "offset_sigma_mv": 1, "jitter_ps": 1, "gate_rise_ps": 1, "gate_fall_ps": 1,
    "strobe_rise_ps": 1, "strobe_fall_ps": 1, "wclk_ps": 1, "bias_settle_ns": 1,
    "step_dq_rise": 0, "step_dq_fall": 0, "step_below_rise": 0, "step_below_fall": 0,
    "step_above_rise": 0, "step_above_fall": 0,
    "vref_v": 64, "dqs_rise_ps": 64, "dqs_fall_ps": 64, "deskew_rise_ps": 32, "deskew_fall_ps": 32,
}
STEPS = [name for name in REQUIRED if name.startswith("step_") and name != "step_ps"]


class ParameterError(ValueError):
    """A parameter file that the model can't use."""


class Parameters:
    def __init__(self, values, generator):
        self.values = {}
        for name, value in values.items():
            if isinstance(value, str):
                continue
            array = np.atleast_1d(np.asarray(value, dtype=float))
            if array.ndim != 1 or not np.all(np.isfinite(array)):
                raise ParameterError(f"{name} is not a finite number or list")
            self.values[name] = array
        self.generator = generator
        self.check()

    def __getitem__(self, name):
        value = self.values[name]
        return float(value[0]) if REQUIRED.get(name) == 1 or value.size == 1 else value

    def check(self):
        for name, count in REQUIRED.items():
            if name not in self.values:
                raise ParameterError(f"no {name}")
            size = self.values[name].size
            if (count and size != count) or (not count and size < 2):
                raise ParameterError(f"{name} holds {size} values")

    def write(self, path):
        lines = [f"# damrx model parameters from {self.generator}"]
        for name, value in self.values.items():
            lines.append(f"{name} {value.size} " + " ".join(f"{number:.7g}" for number in value))
        Path(path).write_text("\n".join(lines) + "\n")

    @classmethod
    def read(cls, path):
        path = Path(path)
        if not path.is_file():
            raise ParameterError(f"{path} does not exist")
        text = path.read_text().split("\n")
        if not text[0].startswith("# damrx model parameters from "):
            raise ParameterError(f"{path} does not start with the generator line")
        values = {}
        for number, line in enumerate(text[1:], start=2):
            words = line.split()
            if not words or words[0].startswith("#"):
                continue
            try:
                count, numbers = int(words[1]), [float(word) for word in words[2:]]
            except (IndexError, ValueError):
                raise ParameterError(f"{path}:{number} is garbled") from None
            if count != len(numbers):
                raise ParameterError(f"{path}:{number} gives {count} values and holds {len(numbers)}")
            values[words[0]] = numbers
        return cls(values, text[0][len("# damrx model parameters from "):])


def closed_channel(parameters, span_units=8, generator=None):
    """A channel that no VREF opens: the DQ step responses averaged over span_units UIs and made that much longer.

    Each bit then moves the CTLE output by about 1/span_units of the swing, so the bits before it outweigh
    it at any threshold.
    """
    values = dict(parameters.values)
    step = parameters["step_ps"]
    extra = int(round(span_units * parameters["unit_ps"] / step))
    kernel = np.ones(extra) / extra
    for name in ("step_dq_rise", "step_dq_fall"):
        response = parameters[name]
        padded = np.concatenate((response, np.full(extra, response[-1])))
        values[name] = np.convolve(padded, kernel)[:padded.size]
    for name in STEPS:
        if name not in ("step_dq_rise", "step_dq_fall"):
            values[name] = np.concatenate((parameters[name], np.full(extra, parameters[name][-1])))
    return Parameters(values, generator or f"model/params.py closed, from {parameters.generator}")


def main(argv):
    if len(argv) != 3 or argv[0] != "closed":
        print("usage: params.py closed PARAMS OUT", file=sys.stderr)
        return 2
    try:
        closed_channel(Parameters.read(argv[1])).write(argv[2])
    except ParameterError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))

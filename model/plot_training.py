#!/usr/bin/env python3
"""Training trace on the model: VREF, DQS and deskew codes against word clocks."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def read_trace(path):
    """Columns of a training trace: word clock, step, VREF code, DQS code, eight deskew codes.

    Lines that don't start with a number are headings.
    """
    lines = [line.split() for line in Path(path).read_text().split("\n") if line.strip()]
    lines = [words for words in lines if words[0].lstrip("-").isdigit()]
    if not lines or any(len(words) != 12 for words in lines):
        raise ValueError(f"{path} is not a training trace")
    clocks = np.array([int(words[0]) for words in lines])
    codes = np.array([[int(word) for word in words[2:]] for words in lines])
    return clocks, [words[1] for words in lines], codes


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("trace")
    parser.add_argument("png")
    parser.add_argument("--label", default="", help="the run that made the figure")
    args = parser.parse_args(argv)
    try:
        clocks, _, codes = read_trace(args.trace)
    except (OSError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    figure, axis = plt.subplots(figsize=(5.6, 3.4), dpi=90)
    clocks = clocks - clocks[0]
    axis.step(clocks, codes[:, 0], where="post", label="VREF code", color="tab:green")
    axis.step(clocks, codes[:, 1], where="post", label="DQS code", color="tab:blue")
    for index in range(8):
        axis.step(clocks, codes[:, 2 + index], where="post", color="tab:orange", alpha=0.5, linewidth=0.8,
                  label="deskew codes" if index == 0 else None)
    axis.set_xlabel("word clocks from the start of training")
    axis.set_ylabel("code")
    axis.legend(fontsize=7, loc="upper right")
    axis.grid(alpha=0.3)
    if args.label:
        figure.text(0.01, 0.01, args.label, fontsize=6, color="gray")
    figure.tight_layout()
    figure.savefig(args.png)
    Image.open(args.png).convert("RGB").quantize(64).save(args.png, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

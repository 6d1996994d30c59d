#!/usr/bin/env python3
"""Bathtub of the model's statistical eye from a corner run's bathtub.npz."""

import argparse
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from PIL import Image  # noqa: E402


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("run", help="bathtub.npz written by model/corner.py")
    parser.add_argument("png")
    parser.add_argument("--label", default="", help="the run that made the figure")
    args = parser.parse_args(argv)
    if not Path(args.run).is_file():
        print(f"error: {args.run} does not exist", file=sys.stderr)
        return 1
    data = np.load(args.run)
    unit = float(data["unit"])

    figure, axis = plt.subplots(figsize=(5.2, 3.4), dpi=90)
    axis.semilogy(data["phases"] / unit, np.clip(data["bathtub"], 1e-30, 1), color="tab:blue")
    axis.axhline(1e-12, color="tab:red", linewidth=0.8)
    axis.set_ylim(1e-30, 1)
    axis.set_xlabel("sampling phase from the eye centre (UI)")
    axis.set_ylabel("bit-error rate, model estimate")
    axis.set_title(f"{str(data['corner'])}: margin {float(data['margin']):.2f} UI at 1e-12 "
                   f"({float(data['noise']) * 1e3:.2f} mV noise, {float(data['jitter']) * 1e12:.0f} ps rms jitter)",
                   fontsize=8)
    if args.label:
        figure.text(0.01, 0.01, args.label, fontsize=6, color="gray")
    axis.grid(alpha=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    Image.open(args.png).convert("RGB").quantize(64).save(args.png, optimize=True)
    return 0


if __name__ == "__main__":
    sys.exit(main())

#!/usr/bin/env python3
"""damrx at one corner: block characterisation, training on the model, budget and the transistor lane."""

import argparse
import datetime
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, characterise, lane, training  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.ngspice import Corner, RunError  # noqa: E402
from model.params import ParameterError  # noqa: E402


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def model_stage(corner, stage):
    run = f"signoff sim signoff/damrx.toml {stage} --corner {corner.name}, {datetime.date.today().isoformat()}"
    found = characterise.characterise(corner, run)
    path = corner.folder / "params.txt"
    found.parameters.write(path)
    show(characterise.figures(found.parameters))

    trained = training.train(corner, path)
    show({name: value for name, value in trained.items() if name != "trace"})
    estimate = budget.estimate(found.parameters, trained)
    show(estimate.figures())
    estimate.save(corner.folder / "bathtub.npz", corner.name)
    return found, trained


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["model", "lane"])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--farend", nargs="*", help="far-end netlists in place of dram/")
    args = parser.parse_args(argv)
    try:
        corner = Corner(args.header, args.netlist, args.folder, args.farend)
        found, trained = model_stage(corner, args.stage)
        if args.stage == "lane":
            show(lane.lane(corner, found, trained))
        show({"characterise_cpu_s": sum(corner.cpu_seconds.values())})
    except (RunError, MeasureError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())

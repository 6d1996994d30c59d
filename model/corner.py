#!/usr/bin/env python3
"""damrx at one corner: block characterisation, training on the model, budget and the transistor lane."""

import argparse
import datetime
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import budget, characterise, lane, training  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.ngspice import Corner, RunError  # noqa: E402
from model.params import ParameterError  # noqa: E402


def cpu_split(spent, own, wall):
    """CPU seconds of each part of the bench: every deck, the Icarus runs with their builds, the budget, the
    script itself, and the whole."""
    figures = {f"cpu_{name}_s": seconds for name, seconds in spent.items()}
    figures["characterise_cpu_s"] = sum(spent.get(name, 0.0) for name in characterise.DECKS)
    figures["icarus_cpu_s"] = sum(seconds for name, seconds in spent.items()
                                  if name.split("_build")[0] in ("train", "model_lane"))
    figures["python_cpu_s"] = own
    figures["total_cpu_s"] = sum(seconds for name, seconds in spent.items() if name != "budget") + own
    figures["wall_s"] = wall
    return {name: round(value, 2) for name, value in figures.items()}


def show(figures):
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")


def model_stage(corner, stage):
    command = "model/corner.py sweep" if stage == "sweep" else f"signoff sim signoff/damrx.toml {stage}"
    run = f"{command} --corner {corner.name}, {datetime.date.today().isoformat()}"
    found = characterise.characterise(corner, run)
    path = corner.folder / "params.txt"
    found.parameters.write(path)
    show(characterise.figures(found.parameters))

    trained = training.train(corner, path)
    show({name: value for name, value in trained.items() if name != "trace"})
    start = time.process_time()
    estimate = budget.estimate(found.parameters, trained)
    corner.cpu_seconds["budget"] = time.process_time() - start
    show(estimate.figures())
    estimate.save(corner.folder / "bathtub.npz", corner.name)
    return found, trained


def sweep(corner, found, trained, steps, out):
    """The transistor lane at the trained DQS code and steps codes either way, recorded as a table."""
    rows = []
    for step in range(-steps, steps + 1):
        code = int(trained["dqs_code"]) + step
        if not 0 <= code <= 63:
            continue
        figures = lane.lane(corner, found, trained | {"dqs_code": code}, name=f"lane_dqs{code}")
        rows.append((step, code, figures["errors"], figures["bits"], figures["bits_missing"], figures["clk_offset_ui"]))
        print(f"dqs_step {step}: code {code}, {figures['errors']} errors in {figures['bits']} bits", flush=True)
    header = ["DQS code step", "DQS code", "errors", "bits compared", "bits missing", "clk against eye centre, UI"]
    lines = [f"Transistor lane at {corner.name} around the trained DQS code ({corner.name}, "
             f"model/corner.py sweep, {datetime.date.today().isoformat()}).", "",
             ".. list-table::", "   :header-rows: 1", ""]
    for row in [header, *rows]:
        lines.append(f"   * - {row[0]}")
        lines += [f"     - {value:.3f}" if isinstance(value, float) else f"     - {value}" for value in row[1:]]
    Path(out).parent.mkdir(parents=True, exist_ok=True)
    Path(out).write_text("\n".join(lines) + "\n")


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("stage", choices=["model", "lane", "sweep"])
    parser.add_argument("--header")
    parser.add_argument("--netlist")
    parser.add_argument("--folder")
    parser.add_argument("--farend", nargs="*", help="far-end netlists in place of dram/")
    parser.add_argument("--steps", type=int, default=3, help="DQS code steps either way of the trained code")
    parser.add_argument("--out", help="table of the sweep")
    args = parser.parse_args(argv)
    corner = None
    wall_start = time.monotonic()
    try:
        corner = Corner(args.header, args.netlist, args.folder, args.farend)
        found, trained = model_stage(corner, args.stage)
        if args.stage == "lane":
            show(lane.lane(corner, found, trained))
        if args.stage == "sweep":
            sweep(corner, found, trained, args.steps, args.out or corner.folder / "dqs_sweep.rst")
    except (RunError, MeasureError, ParameterError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    finally:
        if corner is not None:
            show(cpu_split(corner.cpu_seconds, time.process_time(), time.monotonic() - wall_start))
    return 0


if __name__ == "__main__":
    sys.exit(main())

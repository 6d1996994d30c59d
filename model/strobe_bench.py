#!/usr/bin/env python3
"""The strobe bench: the deck's long settling run, then its short runs side by side, then the figures."""

import re
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from model import ngspice, post  # noqa: E402
from model.measure import MeasureError  # noqa: E402
from model.ngspice import Corner, RunError  # noqa: E402

DECK = ROOT / "spice" / "strobe.sp"
RUN_LIST = re.compile(r"(?m)^compose run_list values [0-9 ]+$")
LOOP = "while run_list[next] < runs\n"
NODE_SETS = re.compile(r"(?m)^set bias_(?:ports|inner) = \( ([\w ]+) \)$")
SETTLED = re.compile(r"(?m)^settled (\w+) (\S+)\s*$")
# the deck's runs, and the end of its run list
RUNS = 6
# five short runs at once for about two minutes, so the bench's wall time is the long run's and one short run's
SHORT_JOBS = 5


def bias_nodes(body):
    """The bias nodes that the deck settles and starts its short runs from, as its own lists name them."""
    nodes = [node for group in NODE_SETS.findall(body) for node in group.split()]
    if not nodes:
        raise RunError(f"{DECK} names no bias nodes")
    return nodes


def deck_text(body, runs, settled=None):
    """The deck's text with only these runs, a short run starting from the settled node voltages."""
    if len(RUN_LIST.findall(body)) != 1 or body.count(LOOP) != 1:
        raise RunError(f"{DECK} has no single run list and run loop")
    body = RUN_LIST.sub(f"compose run_list values {' '.join(str(run) for run in runs)} {RUNS}", body)
    if settled:
        starts = "".join(f"alterparam start_{node} = {value}\n" for node, value in settled.items())
        body = body.replace(LOOP, starts + LOOP)
    return body


def settled_nodes(text, nodes):
    found = dict(SETTLED.findall(text))
    missing = [node for node in nodes if node not in found]
    if missing:
        raise RunError(f"the long run printed no settled voltage of {', '.join(missing)}")
    for node in nodes:
        try:
            float(found[node])
        except ValueError:
            raise RunError(f"settled {node} = {found[node]} is not a number") from None
    return {node: found[node] for node in nodes}


def main():
    started = time.time()
    try:
        corner = Corner()
        body = f".include {corner.netlist}\n" + ngspice.deck_body(DECK)
        for stale in corner.folder.glob("strobe_*.txt"):
            stale.unlink()

        ngspice.write_deck(corner, "strobe_long", deck_text(body, [0]))
        long_run = ngspice.run_decks(corner, ["strobe_long"])["strobe_long"]
        settled = settled_nodes(long_run, bias_nodes(body))
        short = [f"strobe_run{run}" for run in range(1, RUNS)]
        for run, name in enumerate(short, start=1):
            ngspice.write_deck(corner, name, deck_text(body, [run], settled))
        ngspice.run_decks(corner, short, jobs=SHORT_JOBS)

        figures = post.strobe()
    except (RunError, MeasureError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    cpu = corner.cpu_seconds
    print(f"cpu_long_s = {cpu['strobe_long']:.1f}")
    print(f"cpu_short_s = {sum(cpu[name] for name in short):.1f}")
    print(f"total_cpu_s = {sum(cpu.values()):.1f}")
    print(f"wall_s = {time.time() - started:.1f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())

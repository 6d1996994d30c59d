"""Training of eight bits on the real-number model in Icarus, and the codes that it finds."""

import os
import re
import subprocess

from model.ngspice import ROOT, RunError

BITS = 8
SKEWS = [-100.0 + 200.0 * bit / (BITS - 1) for bit in range(BITS)]
MODEL = ROOT / "model" / "rx_byte_model.sv"


def sources():
    """The logic's training bench in its own compile order, with the model."""
    listed = ROOT / "tb" / "tb_train.f"
    if not listed.is_file():
        raise RunError(f"{listed} does not exist")
    names = [line.strip() for line in listed.read_text().split("\n") if line.strip() and not line.startswith("#")]
    return [ROOT / name for name in names] + [MODEL]


def icarus(corner, name, files, arguments, top):
    """Compile with iverilog and run with vvp in the corner's folder; (exit code, printed text)."""
    for path in files:
        if not path.is_file():
            raise RunError(f"{path} does not exist")
    binary = corner.folder / f"{name}.vvp"
    built = subprocess.run(["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, files)],
                           capture_output=True, text=True)
    if built.returncode != 0:
        raise RunError(f"iverilog failed on {name}: {built.stderr.strip()[:400]}")
    start = os.times()
    done = subprocess.run(["vvp", "-n", str(binary), *arguments], cwd=corner.folder, capture_output=True, text=True)
    end = os.times()
    corner.cpu_seconds[name] = end.children_user - start.children_user + end.children_system - start.children_system
    (corner.folder / f"{name}.log").write_text(done.stdout + done.stderr)
    return done.returncode, done.stdout


def figures(text):
    """Every 'name = integer' line of a bench's output."""
    return {name: int(value) for name, value in re.findall(r"(?m)^\s*(\w+) = (-?\d+)\s*$", text)}


def train(corner, params_path, seed=1, strobe_offset=0.0):
    trace = corner.folder / "trace.txt"
    arguments = [f"+params={params_path}", f"+seed={seed}", "+skew=" + ",".join(f"{skew:.3f}" for skew in SKEWS),
                 f"+strobe_offset={strobe_offset}", f"+trace={trace}"]
    code, text = icarus(corner, "train", sources(), arguments, "tb_train")
    found = figures(text)
    needed = ["train_word_clocks", "train_done", "vref_code", "dqs_code"]
    needed += [f"{name}_{bit}" for bit in range(BITS) for name in ("deskew_code", "slip")]
    missing = [name for name in needed if name not in found]
    if code != 0 or missing or found.get("train_done") != 1:
        raise RunError(f"training on the model did not complete (exit {code}, missing {missing}); "
                       f"see {corner.folder / 'train.log'}")
    if not trace.is_file():
        raise RunError("training wrote no trace")
    found["trace"] = trace
    return found

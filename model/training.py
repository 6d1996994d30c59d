"""Training of eight bits on the real-number model in Icarus, and the codes that it finds."""

import re

from model import ngspice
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
    build_log = corner.folder / f"{name}_build.log"
    code, corner.cpu_seconds[f"{name}_build"] = ngspice.finish(*ngspice.measured(
        ["iverilog", "-g2012", "-s", top, "-o", str(binary), *map(str, files)], corner.folder, build_log))
    if code != 0:
        raise RunError(f"iverilog failed on {name}: {build_log.read_text(errors='replace').strip()[:400]}")
    # Error output goes to a file of its own, so that it can't split a printed figure.
    log, errors = corner.folder / f"{name}.log", corner.folder / f"{name}.err"
    code, corner.cpu_seconds[name] = ngspice.finish(*ngspice.measured(["vvp", "-n", str(binary), *arguments],
                                                                      corner.folder, log, errors))
    printed = log.read_text(errors="replace")
    log.write_text(printed + errors.read_text(errors="replace"))
    return code, printed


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

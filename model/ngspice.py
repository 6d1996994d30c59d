"""ngspice runs for the corner script: the corner's environment, decks, tables and netlist reading."""

import os
import re
import subprocess
import time
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]


class RunError(RuntimeError):
    """A simulation or a measurement that can't give its figure."""


class Corner:
    """Where and at what corner the decks run, from signoff's environment or the command line."""

    def __init__(self, header=None, netlist=None, folder=None, farend=None):
        # Outside signoff, the corner's name and levels come from a header that signoff wrote.
        written = {}
        if header and Path(header).is_file():
            text = Path(header).read_text()
            written = dict(re.findall(r"(?m)^\.param (vdd|vddq)=(\S+)$", text))
            written["corner"] = text.split("\n")[0].lstrip("* ").split()[0] if text.startswith("*") else None

        def given(name):
            value = os.environ.get(f"SIGNOFF_{name.upper()}", written.get(name))
            if value is None:
                raise RunError(f"SIGNOFF_{name.upper()} is not set; run this through signoff or give its value")
            return value

        self.header = Path(header or given("header")).resolve()
        self.netlist = Path(netlist or given("netlist")).resolve()
        self.folder = Path(folder or given("dir")).resolve()
        self.farend = [Path(path).resolve() for path in farend] if farend else [
            ROOT / "dram" / "dram_driver.spice", ROOT / "dram" / "dram_channel.spice"]
        self.name = given("corner")
        self.vdd = float(given("vdd"))
        self.vddq = float(given("vddq"))
        for path in (self.header, self.netlist, *self.farend):
            if not path.is_file():
                raise RunError(f"{path} does not exist")
        self.folder.mkdir(parents=True, exist_ok=True)
        self.cpu_seconds = {}
        # Outside signoff, give ngspice the same start-up file: without hsa a multi-finger kit device takes the
        # model bin of its total width.
        if "SPICE_USERINIT_DIR" not in os.environ:
            (self.folder / ".spiceinit").write_text("set num_threads=1\nset ngbehavior=hsa\n")

    def cells(self, *names):
        """.include lines for the cells signoff hands over and the project's levels above them."""
        levels = [ROOT / "analog" / f"{name}.spice" for name in names]
        return "\n".join(f".include {path}" for path in [self.netlist, *levels])


ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|error:|simulation\(s\) aborted|Timestep too small|"
                   r"no such vector|Unable to open|could not find a valid modelname|failed!", re.M)


def write_deck(corner, name, body):
    (corner.folder / f"{name}.sp").write_text(f"* {name} at {corner.name}\n.include {corner.header}\n{body}\n.end\n")


# At most two decks run at once, so three corners in CI stay within eight cores.
JOBS = 2


def measured(command, cwd, log, errors=None):
    """Start command with its output in log and its error output in errors (or log too); (process, handles).
    finish() reaps it with its CPU time."""
    handles = [open(log, "w")]
    if errors:
        handles.append(open(errors, "w"))
    process = subprocess.Popen(command, cwd=cwd, stdout=handles[0],
                               stderr=handles[-1] if errors else subprocess.STDOUT)
    return process, handles


def finish(process, handles, block=True):
    """(exit code, CPU seconds) of a process started by measured(), or None if it still runs and block is off."""
    pid, status, usage = os.wait4(process.pid, 0 if block else os.WNOHANG)
    if pid == 0:
        return None
    for handle in handles:
        handle.close()
    process.returncode = os.waitstatus_to_exitcode(status)
    return process.returncode, usage.ru_utime + usage.ru_stime


def run_decks(corner, names, jobs=JOBS):
    """Run written decks, longest first as given, up to jobs single-threaded ngspice at once, and keep each one's CPU time."""
    texts, failed = {}, []
    waiting, running = list(names), {}
    while waiting or running:
        while waiting and len(running) < jobs:
            name = waiting.pop(0)
            running[name] = measured(["ngspice", "-b", f"{name}.sp"], corner.folder, corner.folder / f"{name}.log")
        done = {name: finish(*started, block=False) for name, started in running.items()}
        done = {name: result for name, result in done.items() if result is not None}
        if not done:
            time.sleep(0.2)
            continue
        for name, (code, cpu) in done.items():
            del running[name]
            corner.cpu_seconds[name] = cpu
            text = (corner.folder / f"{name}.log").read_text(errors="replace")
            if code != 0 or ERROR.search(text):
                failed.append(f"ngspice failed on {name} at {corner.name} (exit {code}); "
                              f"see {corner.folder / (name + '.log')}")
            texts[name] = text
    if failed:
        raise RunError("; ".join(failed))
    return texts


def ngspice(corner, name, body):
    write_deck(corner, name, body)
    return run_decks(corner, [name])[name]


def printed(text, name):
    found = re.findall(rf"(?m)^\s*{name}\s*=\s*(\S+)", text)
    if not found:
        raise RunError(f"ngspice printed no {name}")
    try:
        return float(found[-1])
    except ValueError:
        raise RunError(f"{name} = {found[-1]} is not a number") from None


def deck_body(path):
    """A signoff deck without its title and .end, with its includes made absolute."""
    lines = path.read_text().split("\n")[1:]
    out = []
    for line in lines:
        match = re.match(r"(?i)\s*\.include\s+['\"]?([^'\"\s]+)", line)
        if match and not Path(match[1]).is_absolute():
            line = f".include {(path.parent / match[1]).resolve()}"
        if line.strip().lower() != ".end":
            out.append(line)
    return "\n".join(out)


def read_table(path, rows=10):
    """wrdata with one time scale and vector names: {name: array}, a repeated time keeping its later sample."""
    if not path.is_file():
        raise RunError(f"{path} was not written")
    lines = path.read_text().split("\n")
    names = lines[0].split()
    try:
        data = np.loadtxt(lines[1:], ndmin=2)
    except ValueError as error:
        raise RunError(f"{path}: {error}") from None
    if data.shape[1] != len(names) or data.shape[0] < rows:
        raise RunError(f"{path} does not hold the vectors named in its header")
    keep = np.append(np.diff(data[:, 0]) > 0, True)
    return {name.lower(): data[keep, index] for index, name in enumerate(names)}


def wrdata(table, vectors):
    return "\n".join(["set wr_singlescale", "set wr_vecnames", "option numdgt=7", f"wrdata {table} {' '.join(vectors)}"])


# Netlists

def logical_lines(text):
    """Netlist lines with continuations joined and comments dropped."""
    joined = []
    for raw in text.split("\n"):
        line = raw.split("$")[0].rstrip() if not raw.lstrip().startswith("*") else ""
        if not line.strip():
            continue
        if line.lstrip().startswith("+") and joined:
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    return joined


def subckt(text, name):
    """(ports, body lines) of one subcircuit in a netlist's text."""
    lines = logical_lines(text)
    for index, line in enumerate(lines):
        words = line.split()
        if words[0].lower() == ".subckt" and words[1].lower() == name.lower():
            ports = []
            for word in words[2:]:
                if "=" in word or word.lower() == "params:":
                    break
                ports.append(word)
            body = []
            for inner in lines[index + 1:]:
                if inner.split()[0].lower() == ".ends":
                    return ports, body
                body.append(inner)
            raise RunError(f"subcircuit {name} has no .ends")
    raise RunError(f"the netlist holds no subcircuit {name}")


def instance_nodes(line):
    """The nodes of one element line: X lines up to the model or subcircuit name, others by their letter."""
    words = [word for word in line.split() if "=" not in word]
    letter = words[0][0].lower()
    if letter == "x":
        return words[1:-1]
    count = {"r": 2, "c": 2, "l": 2, "v": 2, "i": 2, "d": 2, "m": 4, "q": 3, "e": 4, "g": 4}.get(letter)
    if count is None:
        raise RunError(f"can't read the nodes of '{line}'")
    return words[1:1 + count]


def internal_nodes(text, name):
    """Nodes of a subcircuit that are not its ports, in the order they first appear."""
    ports, body = subckt(text, name)
    seen = []
    for line in body:
        if line.startswith("."):
            continue
        for node in instance_nodes(line):
            if node not in ports and node != "0" and node not in seen:
                seen.append(node)
    return ports, seen


def instance(text, parent, cell):
    """(instance name, nodes) of the single instance of cell inside parent."""
    _, body = subckt(text, parent)
    found = [line for line in body if line[0].lower() == "x"
             and [word for word in line.split() if "=" not in word][-1].lower() == cell.lower()]
    if len(found) != 1:
        raise RunError(f"{parent} holds {len(found)} instances of {cell}, not one")
    return found[0].split()[0], instance_nodes(found[0])

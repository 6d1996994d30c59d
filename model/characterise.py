"""Block simulations at one corner that give every parameter of the real-number model."""

import re
from dataclasses import dataclass, field

import numpy as np

from model import measure, ngspice, params
from model.ngspice import ROOT, RunError
from model.stimulus import EDGE, LOGIC_EDGE, UNIT, code_sources, driver_sources, levels_to_points, pwl

PERIOD = 2 * UNIT
VREF_CODE = 32
STEP = 5e-12
WINDOW = 4 * PERIOD
SLOT = 3 * PERIOD
# The bias settles in 310 to 410 ns and VREF in 260 to 460 ns at tt, ss and ff, and both runs end more
# than twice that after the start, which settling_time() asks for.
BIAS_RUN = 1e-6
VREF_RUN = 1.2e-6
DECKS = ("driver", "bias", "data", "strobe", "lines", "vref", "vref_levels", "noise")
# Step control of the transient decks as the longest step, ngspice's truncation-error factor (7 is its
# default) and whether the KLU solver is used. KLU takes the same steps as the default solver in a third of
# the factoring time. A 20 ps longest step moved the lane's clock edges by 8 ps, so the lane keeps 10 ps.
# The lines take 15 ps, which moves their tables by 1.4 ps at most at tt, against 4.1 ps with 20 ps.
STEP_CONTROL = {"data": (20e-12, 7, True), "strobe": (10e-12, 7, True), "lines": (15e-12, 7, True),
                "lane": (10e-12, 7, True)}
# Where Newton's own iterations fail, the strobe deck goes to source stepping at once. At ff its operating
# point took 150 CPU s with gmin stepping and about 30 with source stepping, for the same strobe path.
FALLBACK = {"strobe": " gminsteps=0"}


def transient(deck, stop):
    """The .options line and the control block's tran line of a transient deck under its step control."""
    longest, trtol, klu = STEP_CONTROL[deck]
    return (f".options trtol={trtol:g}{' klu' if klu else ''}{FALLBACK.get(deck, '')}",
            f"tran 2p {stop:.4e} 0 {longest:.3g}")
REF_CLOCK = "Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)\nRref_clk ref_clk_src ref_clk 200"

# Stated assumptions of the model: the slicer offset sigma is the specification's limit, and the random
# jitter is the plan's timing budget. Neither is measured here.
OFFSET_SIGMA = 7e-3
JITTER_RMS = 3e-12


def lane_text():
    """rx_lane's netlist without its own bias start, which the decks here replace with the corner's settled nodes."""
    text = (ROOT / "analog" / "rx_lane.spice").read_text()
    return "\n".join(line for line in text.split("\n") if not (line.lower().startswith(".ic") and "{bias_" in line))


def front_text():
    return (ROOT / "analog" / "rx_dq_front.spice").read_text()


SUPPLIES = {"vdd", "vss", "0"}


def without_floating_loads(kept, ports):
    """kept less the capacitors and gate loads left on nets that nothing else holds at DC.

    Cutting a block out of a subcircuit can leave its wire cap or a lumped gate load on a net of its
    own, which makes the operating point singular.
    """
    def dc_nodes(line):
        nodes = ngspice.instance_nodes(line)
        model = [word for word in line.split() if "=" not in word][-1].lower() if line[0].lower() == "x" else ""
        if line[0].lower() == "c" or "__cap" in model:
            return []
        if "fet" in model:
            return [nodes[0], nodes[2], nodes[3]]
        return nodes

    while True:
        held = set(ports) | SUPPLIES
        for line in kept:
            if not line.startswith("."):
                held |= set(dc_nodes(line))
        floating = {node for line in kept if not line.startswith(".") for node in ngspice.instance_nodes(line)} - held
        if not floating:
            return kept
        kept = [line for line in kept if line.startswith(".") or not floating & set(ngspice.instance_nodes(line))]


def kept_starts(kept):
    """kept with each .ic line cut to the nodes that remain: an instance kept, or a net one of them uses."""
    instances = {line.split()[0].lower() for line in kept if not line.startswith(".")}
    nets = {node.lower() for line in kept if not line.startswith(".") for node in ngspice.instance_nodes(line)}
    out = []
    for line in kept:
        if not line.lower().startswith(".ic"):
            out.append(line)
            continue
        starts = [entry for entry in re.findall(r"v\([^)]+\)\s*=\s*\S+", line)
                  if (node := entry[2:entry.index(")")].lower()).split(".")[0] in instances or node in nets]
        if starts:
            out.append(".ic " + " ".join(starts))
    return out


def net_in(parent_ports, path, net):
    """The deck's name of a net inside an instance at path: a port of the parent is the net outside it."""
    return parent_ports[net] if net in parent_ports else f"{path}.{net}"


# Settled bias

@dataclass
class Bias:
    ports: list
    nodes: list
    values: dict = field(default_factory=dict)
    outputs: dict = field(default_factory=dict)
    settle: float = 0.0

    def start(self, path, nets):
        """.param and .ic lines that start rx_bias at path from its settled voltages.

        nets maps the block's ports to the deck's nets; supplies, enable and clock are driven and left out.
        """
        lines = []
        for index, node in enumerate(self.nodes):
            lines += [f".param bias_node{index}={self.values[node]:.6g}",
                      f".ic v({path}.{node})={{bias_node{index}}}"]
        for port, net in nets.items():
            if port in self.outputs:
                lines += [f".param bias_out_{port}={self.outputs[port]:.6g}", f".ic v({net})={{bias_out_{port}}}"]
        return "\n".join(lines)


DRIVEN = ("en", "ref_clk", "vdd", "vss")


def bias_deck(corner):
    """rx_bias alone, switched on 10 ns in and run long with ref_clk, saving every node."""
    ports, nodes = ngspice.internal_nodes(corner.netlist.read_text(), "rx_bias")
    if [port for port in DRIVEN if port not in ports]:
        raise RunError(f"rx_bias has ports {ports}, not en, ref_clk, vdd and vss among them")
    nets = ["0" if port == "vss" else port for port in ports]
    vectors = [f"v(xbias.{node})" for node in nodes] + [f"v({port})" for port in ports if port not in DRIVEN]
    body = [corner.cells(), "Vdd vdd 0 {vdd}", "Ven en 0 pwl(0 0 10n 0 10.1n {vdd})", REF_CLOCK,
            f"Xbias {' '.join(nets)} rx_bias", ".control", f"save {' '.join(vectors)}",
            f"tran 1n {BIAS_RUN:.4g} 0 1n", ngspice.wrdata("bias.txt", vectors), ".endc"]
    ngspice.write_deck(corner, "bias", "\n".join(body))
    return Bias(ports, nodes)


def read_bias(corner, bias):
    """Node voltages at the end of the long run, and how long the delay-cell reference took to settle.

    The run ends on a whole number of ref_clk periods, so a deck that starts from these voltages starts in
    the same clock phase.
    """
    table = ngspice.read_table(corner.folder / "bias.txt")
    time = table["time"]
    if abs(time[-1] - BIAS_RUN) > 1e-12:
        raise RunError("the bias run stopped early")
    bias.values = {node: float(table[f"v(xbias.{node})"][-1]) for node in bias.nodes}
    outputs = [port for port in bias.ports if port not in DRIVEN]
    bias.outputs = {port: float(table[f"v({port})"][-1]) for port in outputs}
    bias.settle = max(measure.settling_time(time, table[f"v({port})"], 10e-9, 10e-9, 1e-3 * corner.vdd)
                      for port in outputs)
    return bias


def lane_parameters(bias):
    """rx_lane's bias start parameters at this corner, so that its own .ic agrees with the deck's."""
    text = (ROOT / "analog" / "rx_lane.spice").read_text()
    name, nets = ngspice.instance(text, "rx_lane", "rx_bias")
    outputs = dict(zip(nets, bias.ports))
    starts = re.findall(r"v\(([^)]+)\)\s*=\s*\{(bias_\w+)\}", text, re.I)
    if not starts:
        raise RunError("rx_lane starts no bias node from a parameter")
    values = []
    for node, parameter in starts:
        inside = node.lower().removeprefix(f"{name.lower()}.")
        if inside != node.lower() and inside in bias.values:
            value = bias.values[inside]
        elif outputs.get(node) in bias.outputs:
            value = bias.outputs[outputs[node]]
        else:
            raise RunError(f"rx_lane starts {node} from {parameter}, which the bias run does not give")
        values.append(f"{parameter}={value:.6g}")
    return " ".join(values)


def lane_bench(bias):
    """The lane testbench body with rx_lane's bias start set to this corner's settled values."""
    lines = ngspice.logical_lines((ROOT / "spice" / "lane.sp").read_text())
    found = [index for index, line in enumerate(lines) if line.lower().startswith("xlane ")]
    if len(found) != 1:
        raise RunError(f"the lane testbench holds {len(found)} lanes, not one")
    lines[found[0]] += " " + lane_parameters(bias)
    return "\n".join(lines)


def lane_bias_start(bias, top, text=None):
    """Start lines for the lane's bias block inside the instance top of a subcircuit like rx_lane."""
    text = text or lane_text()
    ports, _ = ngspice.subckt(text, "rx_lane")
    outside = {port: port for port in ports}
    name, nets = ngspice.instance(text, "rx_lane", "rx_bias")
    mapped = {port: net_in(outside, top, net) for port, net in zip(bias.ports, nets)}
    return bias.start(f"{top}.{name.lower()}", mapped)


# Data path: DQ and its neighbours into the lane's front

STROBE_NETS = {"dqs_t", "dqs_c", "amp_p", "amp_n", "strobe", "strobe_b", "strobe_gated", "strobe_delayed",
               "deskew_load", "div2", "div2b", "div4", "div4b"}
FAR_STROBE = {"dqs_t_src", "dqs_c_src", "dqs_t_data", "dqs_c_data", "dqs_t_tx", "dqs_c_tx", "dqs_t_pad",
              "dqs_c_pad", "arm_src", "clr_src", "gate_arm", "strobe_clr"}


def front_subckt():
    """rx_lane without its strobe path: pads, termination, VREF, bias and the DQ front, the slicer clocks as ports."""
    ports, body = ngspice.subckt(lane_text(), "rx_lane")
    kept = [line for line in body if line.startswith(".") or not STROBE_NETS & set(ngspice.instance_nodes(line))]
    kept = without_floating_loads(kept, ports)
    used = {node for line in kept if not line.startswith(".") for node in ngspice.instance_nodes(line)}
    if not {"clk", "clkb", "vref"} <= used:
        raise RunError("the lane's front has no clk, clkb or vref")
    ports = [port for port in ports if port in used] + ["clk", "clkb"]
    return ports, "\n".join([f".subckt lane_front {' '.join(ports)}", *kept_starts(kept), ".ends lane_front"])


def far_end_for_data():
    """The lane testbench's far end, supplies and loads, without the strobe's drivers and channels."""
    outputs = {f"q{index}" for index in range(8)} | {"wclk"}
    kept = []
    for line in ngspice.logical_lines((ROOT / "spice" / "lane.sp").read_text()):
        nodes = set(ngspice.instance_nodes(line)) if not line.startswith(".") else set()
        if line.lower().startswith("xlane") or nodes & (FAR_STROBE | outputs):
            continue
        kept.append(line)
    return kept


@dataclass
class DataRun:
    launches: dict
    reference: float


def data_deck(corner, bias, driver_code):
    """DQ and both neighbours into the lane's front with the slicers clocked at 800 MHz, one transition a window.

    Window 0 is quiet and gives the ripple of the clocked slicers. Every window is four strobe periods, the
    period of the divider, so the ripple lines up in each.
    """
    first = 5e-9
    order = ["dq_rise", "dq_fall", "below_rise", "below_fall", "above_rise", "above_fall"]
    launches = {name: first + (index + 1) * WINDOW for index, name in enumerate(order)}
    stop = first + (len(order) + 1) * WINDOW + 0.1e-9
    ports, text = front_subckt()
    vdd = corner.vdd
    codes = {"term_en": 31, "vref_code": VREF_CODE, "dqs_code": 0, "deskew_code": 0}
    clock = []
    edge_time = first - 2 * PERIOD
    while edge_time < stop:
        clock += [(edge_time, 1), (edge_time + UNIT, 0)]
        edge_time += PERIOD
    lines = [corner.cells("rx_dq_front"), *[f".include {path}" for path in corner.farend], text,
             *far_end_for_data(),
             pwl("dq", "dq_src", levels_to_points([(launches["dq_rise"], 1), (launches["dq_fall"], 0)], 0, EDGE), vdd),
             pwl("near1", "near1_src", levels_to_points([(launches["below_rise"], 1), (launches["below_fall"], 0)], 0,
                                                        EDGE), corner.vddq),
             pwl("near2", "near2_src", levels_to_points([(launches["above_rise"], 1), (launches["above_fall"], 0)], 0,
                                                        EDGE), corner.vddq),
             pwl("clock", "clock_src", levels_to_points(clock, 0, EDGE), vdd),
             pwl("clockb", "clockb_src", levels_to_points([(time, 1 - level) for time, level in clock], 1, EDGE), vdd),
             "* slicer clocks from CMOS buffers, their last stage as the squarer's output stage",
             *clock_buffer("clk", "clock_src", "vdd_rx"), *clock_buffer("clkb", "clockb_src", "vdd_rx"),
             f"Vbias_en bias_en 0 {vdd}", *code_sources(codes, vdd), *driver_sources(driver_code, vdd),
             f"Xlane {' '.join({'vdd': 'vdd_rx', 'vss': '0', 'dq': 'dq_pad'}.get(port, port) for port in ports)} lane_front",
             lane_bias_start(bias, "xlane")]
    vectors = ["v(dq_pad)", "v(xlane.xfront.outp)", "v(xlane.xfront.outn)"]
    options, tran = transient("data", stop)
    lines += [options, ".control", f"save {' '.join(vectors)}", tran,
              ngspice.wrdata("data.txt", vectors), ".endc"]
    ngspice.write_deck(corner, "data", "\n".join(lines))
    return DataRun(launches, first)


def clock_buffer(output, source, supply):
    """Two inverters from source to output."""
    middle = f"{output}_mid"
    return [f"XM{output}ap {middle} {source} {supply} {supply} sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58",
            f"XM{output}an {middle} {source} 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58",
            f"XM{output}bp {output} {middle} {supply} {supply} sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16",
            f"XM{output}bn {output} {middle} 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58"]


def read_data(corner, run):
    """Step responses of the CTLE output, and the data path from DQ's launch to its pad and to the output."""
    table = ngspice.read_table(corner.folder / "data.txt")
    time = table["time"]
    out = table["v(xlane.xfront.outp)"] - table["v(xlane.xfront.outn)"]
    found = {}
    for name, launch in run.launches.items():
        _, found[f"step_{name}"] = measure.step_response(time, out, launch, WINDOW, STEP, reference=run.reference)
    level = np.interp(np.linspace(run.reference - 200e-12, run.reference, 21), time, out).mean()
    found["out_low_v"] = float(level)

    launch = run.launches["dq_rise"]
    pad = table["v(dq_pad)"]
    pad_low, pad_high = np.interp([launch, launch + WINDOW - 0.1e-9], time, pad)
    swing = found["step_dq_rise"][-1]
    found["data_pad_ps"] = 1e12 * (measure.first_crossing_after(time, pad, (pad_high + pad_low) / 2, launch, True) - launch)
    found["data_ps"] = 1e12 * (measure.first_crossing_after(time, out, level + swing / 2, launch, True) - launch)
    found["dq_pad_swing_v"] = float(pad_high - pad_low)
    return found


# Strobe path in the whole lane

@dataclass
class StrobeRun:
    rises: np.ndarray
    start: float


def strobe_deck(corner, bias, driver_code):
    """The whole lane at codes 0 and 0, DQ idle, eight strobe periods after the gate is armed."""
    start = 2.5e-9
    rises = start + PERIOD * np.arange(8)
    true, complement = [], [(0.0, 1)]
    for rise in rises:
        true += [(rise, 1), (rise + UNIT, 0)]
        complement += [(rise, 0), (rise + UNIT, 1)]
    stop = rises[-1] + PERIOD + 3.5e-9
    codes = {"term_en": 31, "vref_code": VREF_CODE, "dqs_code": 0, "deskew_code": 0}
    vdd = corner.vdd
    lines = [corner.cells("rx_dq_front", "rx_lane"), *[f".include {path}" for path in corner.farend],
             lane_bench(bias),
             "Vdq dq_src 0 0", "Vnear1 near1_src 0 0", "Vnear2 near2_src 0 0",
             pwl("dqs_t", "dqs_t_src", levels_to_points(true, 0, EDGE), vdd),
             pwl("dqs_c", "dqs_c_src", levels_to_points(complement, 1, EDGE), vdd),
             pwl("arm", "arm_src", levels_to_points([(1.0e-9, 1)], 0, LOGIC_EDGE), vdd),
             pwl("clr", "clr_src", levels_to_points([(0.3e-9, 1), (0.8e-9, 0)], 0, LOGIC_EDGE), vdd),
             f"Vbias_en bias_en 0 {vdd}", *code_sources(codes, vdd), *driver_sources(driver_code, vdd),
             lane_bias_start(bias, "xlane")]
    vectors = ["v(dqs_t_pad)", "v(dqs_c_pad)", "v(xlane.strobe)", "v(xlane.clk)", "v(xlane.clkb)", "v(wclk)"]
    options, tran = transient("strobe", stop)
    lines += [options, ".control", f"save {' '.join(vectors)}", tran,
              ngspice.wrdata("strobe.txt", vectors), ".endc"]
    ngspice.write_deck(corner, "strobe", "\n".join(lines))
    return StrobeRun(rises, start)


def read_strobe(corner, run):
    """DQS launch to pad, to the squarer's output and to the slicer clocks at codes 0 and 0, and wclk behind clk."""
    table = ngspice.read_table(corner.folder / "strobe.txt")
    time, half = table["time"], corner.vdd / 2
    falls = run.rises + UNIT

    def after(vector, rising, level=half, signal=None):
        edges = measure.crossings(time, table[vector] if signal is None else signal, level, rising)
        return edges[edges > run.start - 0.1e-9]

    pad = table["v(dqs_t_pad)"] - table["v(dqs_c_pad)"]
    settle = run.rises.size // 2
    found = {"strobe_pad_ps": 1e12 * measure.strobe_delay(run.rises, after(None, True, 0.0, pad), UNIT, settle)}
    for edge, launches, clock in (("rise", run.rises, "v(xlane.clk)"), ("fall", falls, "v(xlane.clkb)")):
        found[f"gate_{edge}_ps"] = 1e12 * measure.strobe_delay(launches, after("v(xlane.strobe)", edge == "rise"),
                                                               UNIT, settle)
        found[f"strobe_{edge}_ps"] = 1e12 * measure.strobe_delay(launches, after(clock, True), UNIT, settle)
        found[f"first_{edge}_ps"] = 1e12 * measure.strobe_delay(launches[:1], after(clock, True), UNIT)

    clock = after("v(xlane.clk)", True)
    writes = after("v(wclk)", True)
    if writes.size != 2:
        raise RunError(f"{writes.size} write clock edges for eight strobe periods, not 2")
    found["wclk_ps"] = 1e12 * float(np.mean([write - clock[clock < write][-1] for write in writes]))
    return found


# Delay lines code by code

def lines_subckt():
    """rx_lane's strobe path from the squarer's output to the deskew, with the bias and the lane's own loads.

    The slicers, divider and demultiplexer on clk and clkb are left out: they add the same delay at every
    code, and the strobe deck measures the whole path at codes 0 and 0.
    """
    ports, body = ngspice.subckt(lane_text(), "rx_lane")
    dropped_nets = {"dqs_t", "dqs_c", "amp_p", "amp_n", "vref"}
    dropped_cells = {"rx_vref", "rx_term", "rx_dq_front", "rx_clkdiv", "rx_demux"}
    kept = []
    for line in body:
        if line.startswith("."):
            kept.append(line)
            continue
        nodes = set(ngspice.instance_nodes(line))
        cell = line.split()[-1].lower() if line[0].lower() == "x" else ""
        if not (nodes & dropped_nets or cell in dropped_cells):
            kept.append(line)
    kept = without_floating_loads(kept, ports)
    used = {node for line in kept if not line.startswith(".") for node in ngspice.instance_nodes(line)}
    if not {"strobe", "clk", "clkb"} <= used:
        raise RunError("rx_lane has no net strobe between the squarer and the gate, or no clk and clkb")
    ports = [port for port in ports if port in used] + ["strobe"]
    return ports, "\n".join([f".subckt lane_lines {' '.join(ports)}", *kept_starts(kept), ".ends lane_lines"])


@dataclass
class LinesRun:
    slots: list
    offset: float
    strobe_on: float


# Codes stepped in the lines run. Both lines are thermometer segments over three binary bits, so each
# table is built from every segment and from every binary pattern at the lowest and highest segment; the
# other codes check it. Code 0 comes again last: the lines remember the codes they held before.
DQS_CODES = [*range(8), 8, 16, 24, 32, 40, 48, *range(56, 64), 37, 21, 45, 0]
DESKEW_CODES = [*range(8), 8, 16, *range(24, 32), 13, 21, 11, 19, 15, 9, 18, 0]


def lines_deck(corner, bias):
    """Both delay lines in the lane's wiring and loads, their codes stepped together slot by slot.

    The deskew code changes 0.6 ns after the DQS code, and the last slot repeats codes 0 and 0 to check the
    settled bias start. A CMOS buffer with the squarer's output stage drives the gate. Each slot times the
    falling edge of its first strobe period and the rising edge of its second, which are the last edges
    that clear the first line before the next code change at ss.
    """
    ports, text = lines_subckt()
    vdd = corner.vdd
    strobe_on = 2e-9
    count = len(DQS_CODES)
    slot_start = [strobe_on + index * SLOT - 0.3e-9 for index in range(count)]
    slots = [(start, start + 0.3e-9 + PERIOD, start + 0.3e-9 + UNIT) for start in slot_start]
    offset = 0.6e-9
    strobe_off = strobe_on + count * SLOT
    stop = strobe_off + 4e-9

    def code_changes(codes, width, delay):
        waves = {bit: [] for bit in range(width)}
        for start, code in zip(slot_start, codes):
            for bit in range(width):
                waves[bit].append((start + delay, (code >> bit) & 1))
        return waves

    strobe = []
    edge_time = strobe_on
    while edge_time < strobe_off - 1e-13:
        strobe += [(edge_time, 1), (edge_time + UNIT, 0)]
        edge_time += PERIOD

    nets = {"vdd": "vdd_rx", "vss": "0"}
    lines = [corner.cells(), text, "Vdd_rx vdd_rx 0 {vdd}", REF_CLOCK, f"Vbias_en bias_en 0 {vdd}",
             pwl("strobe", "strobe_src", levels_to_points(strobe, 0, EDGE), vdd),
             "* source buffer, its last stage as the squarer's output stage",
             *clock_buffer("strobe_drive", "strobe_src", "vdd_rx"), "Rstrobe strobe_drive strobe 1",
             pwl("arm", "arm_src", levels_to_points([(1.0e-9, 1)], 0, LOGIC_EDGE), vdd),
             pwl("clr", "clr_src", levels_to_points([(0.3e-9, 1), (0.8e-9, 0)], 0, LOGIC_EDGE), vdd),
             "Rarm arm_src gate_arm 200", "Rclr clr_src strobe_clr 200"]
    for name, codes, width, delay in (("dqs_code", DQS_CODES, 6, 0.0), ("deskew_code", DESKEW_CODES, 5, offset)):
        for bit, changes in code_changes(codes, width, delay).items():
            lines.append(pwl(f"{name}{bit}", f"{name}{bit}", levels_to_points(changes, 0, LOGIC_EDGE), vdd))
    lines.append(f"Xl {' '.join(nets.get(port, port) for port in ports)} lane_lines")
    lines.append(lane_bias_start(bias, "xl"))
    vectors = ["v(strobe)", "v(xl.strobe_delayed)", "v(xl.clk)", "v(xl.clkb)"]
    options, tran = transient("lines", stop)
    lines += [options, ".control", f"save {' '.join(vectors)}", tran,
              ngspice.wrdata("lines.txt", vectors), ".endc"]
    ngspice.write_deck(corner, "lines", "\n".join(lines))
    return LinesRun(slots, offset, strobe_on)


def read_lines(corner, run):
    """DQS and deskew delay per code, both edges, relative to code 0, and the drift of the code-0 delay."""
    table = ngspice.read_table(corner.folder / "lines.txt")
    time, half = table["time"], corner.vdd / 2
    longest = 6e-9
    found = {}
    misses, pooled = [], []
    for edge, rising, clock in (("rise", True, "v(xl.clk)"), ("fall", False, "v(xl.clkb)")):
        edges = [measure.crossings(time, table[vector], half, direction) for vector, direction in
                 (("v(strobe)", rising), ("v(xl.strobe_delayed)", rising), (clock, True))]
        launches, through, arrivals = (found_edges[found_edges > run.strobe_on - 0.1e-9] for found_edges in edges)
        slots = [(start, rise if rising else fall) for start, rise, fall in run.slots]
        line, deskew = measure.slot_delays(launches, through, arrivals, slots, run.offset, longest)
        found[f"line_repeat_{edge}_ps"] = 1e12 * float(abs(line[-1] + deskew[-1] - line[0] - deskew[0]))
        for name, codes, delays, width in (("dqs", DQS_CODES, line, 6), ("deskew", DESKEW_CODES, deskew, 5)):
            measured, miss = measure.code_table(codes, 1e12 * delays, width)
            found[f"{name}_{edge}_ps"], moved = measure.monotone(measured)
            misses.append(miss)
            pooled.append(moved)
    found["table_miss_ps"] = max(misses)
    found["table_pooled_ps"] = max(pooled)
    return found


# VREF ladder, its filter and the CTLE's gain from it

def vref_loads():
    """rx_lane's loads on the VREF net other than the fronts, with vss as ground."""
    _, lane_body = ngspice.subckt(lane_text(), "rx_lane")
    loads = [line for line in lane_body if not line.startswith(".") and "vref" in ngspice.instance_nodes(line)
             and line.split()[-1].lower() not in ("rx_vref", "rx_dq_front")]
    return [" ".join("0" if word == "vss" else word for word in line.split()) for line in loads]


def code_bits(code, vdd):
    return [f"alter vcode{bit} dc = {((code >> bit) & 1) * vdd}" for bit in range(6)]


def swept_code_bits(vdd, width=6):
    """Sources that set the nets code0 (LSB) and up to the logic levels of the code held on the net code."""
    return [f"Bcode{bit} code{bit} 0 V={vdd}*(floor((v(code)+0.5)/{2 ** bit})-2*floor((v(code)+0.5)/{2 ** (bit + 1)}))"
            for bit in range(width)]


def vref_levels_deck(corner):
    """VREF at every code from the ladder with the lane's loads.

    Nothing draws DC current from VREF, so the level at the ladder is the level at each CTLE. The ladder is
    swept alone because the whole front's operating point needs gmin stepping at a fifth of the codes.
    """
    vdd = corner.vdd
    lines = [corner.cells(), "Vdd vdd 0 {vdd}", "Xvref code5 code4 code3 code2 code1 code0 vref vdd 0 rx_vref",
             *vref_loads(), "Vcode code 0 0"]
    lines += swept_code_bits(vdd)
    lines += [".control", "dc vcode 0 63 1", "let levels = v(vref)", 'echo "code vref" > vref_codes.txt', "let code = 0",
              "while code < 64", "  let level = levels[code]", '  echo "$&code $&level" >> vref_codes.txt',
              "  let code = code + 1", "end", ".endc"]
    ngspice.write_deck(corner, "vref_levels", "\n".join(lines))


def vref_deck(corner):
    """The CTLE's output against VREF near the middle code, and VREF settling after a code step."""
    front_ports, _ = ngspice.subckt(front_text(), "rx_dq_front")
    ctle_name, ctle_nets = ngspice.instance(front_text(), "rx_dq_front", "rx_ctle")
    vref_node = net_in({port: port for port in front_ports}, "xfront", ctle_nets[1])
    vdd = corner.vdd
    lines = [corner.cells(), ".include " + str(ROOT / "analog" / "rx_dq_front.spice"),
             "Vdd vdd 0 {vdd}", "Ven en 0 {vdd}", "Vref_clk ref_clk 0 0",
             "Xbias en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias",
             "Vdq dq 0 0", "Vclk clk 0 0", f"Vclkb clkb 0 0",
             "Xvref code5 code4 code3 code2 code1 code0 vref vdd 0 rx_vref",
             "Xfront dq vref clk clkb vbp_ctle d_even d_odd vdd 0 rx_dq_front", *vref_loads()]
    lines += [f"Vcode{bit} code{bit} 0 dc 0 pwl(0 0 10n 0 10.1n {vdd})" for bit in range(6)]

    # gain around the middle code, DQ held at that code's VREF
    lines += [".control", "let gain_points = vector(4)", *code_bits(VREF_CODE, vdd), "op",
              f"let middle = v({vref_node})", "alter vdq dc = $&middle", "destroy all"]
    for index, code in enumerate((VREF_CODE - 4, VREF_CODE + 4)):
        lines += [*code_bits(code, vdd), "op",
                  f"let gain_points[{2 * index}] = v(xfront.{front_out(0)}) - v(xfront.{front_out(1)})",
                  f"let gain_points[{2 * index + 1}] = v({vref_node})", "destroy all"]
    lines += ["let vref_gain = -(gain_points[2] - gain_points[0]) / (gain_points[3] - gain_points[1])", "print vref_gain"]

    # settling from code 0 to code 63, 10 ns in
    lines += [*code_bits(0, vdd), f"save v({vref_node})", f"tran 1n {VREF_RUN:.4g} 0 1n",
              ngspice.wrdata("vref_step.txt", [f"v({vref_node})"]), ".endc"]
    ngspice.write_deck(corner, "vref", "\n".join(lines))
    return vref_node


def front_out(index):
    _, nets = ngspice.instance(front_text(), "rx_dq_front", "rx_ctle")
    return nets[2 + index]


def read_vref(corner, text, node):
    path = corner.folder / "vref_codes.txt"
    if not path.is_file():
        raise RunError(f"{path} was not written")
    table = np.loadtxt(path, skiprows=1, ndmin=2)
    if table.shape != (64, 2) or not np.array_equal(table[:, 0], np.arange(64)):
        raise RunError(f"{path} does not hold every code")
    step = ngspice.read_table(corner.folder / "vref_step.txt")
    time, level = step["time"], step[f"v({node})"]
    steps = np.diff(table[:, 1])
    settle = measure.settling_time(time, level, 10e-9, 10e-9, float(np.mean(steps)) / 2)
    start, final = table[0, 1], table[-1, 1]
    tau = measure.first_crossing_after(time, level, start + (1 - np.exp(-1)) * (final - start), 10e-9, final > start) - 10e-9
    return {"vref_v": table[:, 1], "vref_gain": ngspice.printed(text, "vref_gain"), "vref_settle_ns": settle * 1e9,
            "vref_tau_ns": tau * 1e9}


# Noise at the CTLE output

def noise_deck(corner, driver_code):
    """.noise of the lane's front at its operating point with DQ low, output across the CTLE.

    The strobe path adds no noise source at the CTLE output, so it is left out, and the slicer clocks
    are held with clk low.
    """
    vdd = corner.vdd
    ports, text = front_subckt()
    codes = {"term_en": 31, "vref_code": VREF_CODE, "dqs_code": 0, "deskew_code": 0}
    output = f"v(xlane.xfront.{front_out(0)}, xlane.xfront.{front_out(1)})"
    lines = [corner.cells("rx_dq_front"), *[f".include {path}" for path in corner.farend], text,
             *far_end_for_data(),
             "Vdq dq_src 0 dc 0 ac 1", "Vnear1 near1_src 0 0", "Vnear2 near2_src 0 0", "Vclock clk 0 0",
             f"Vclockb clkb 0 {vdd}", f"Vbias_en bias_en 0 {vdd}",
             *code_sources(codes, vdd), *driver_sources(driver_code, vdd),
             f"Xlane {' '.join({'vdd': 'vdd_rx', 'vss': '0', 'dq': 'dq_pad'}.get(port, port) for port in ports)} lane_front",
             ".options sparse", ".control", f"noise {output} Vdq dec 20 1e6 2e10", "setplot noise1",
             ngspice.wrdata("noise.txt", ["onoise_spectrum"]), ".endc"]
    ngspice.write_deck(corner, "noise", "\n".join(lines))


def read_noise(corner):
    table = ngspice.read_table(corner.folder / "noise.txt")
    return {"noise_mv": 1e3 * measure.noise_rms(table["frequency"], table["onoise_spectrum"])}


# Whole characterisation

def driver_deck(corner):
    """The DRAM driver's own calibration bench at this corner, cut after it prints both codes.

    The model reads only the codes, and the bench's edge and current transient took most of its CPU.
    """
    body = ngspice.deck_body(ROOT / "spice" / "driver.sp")
    found = re.search(r'(?m)^echo "code_pd = \$best_pd"\s*$', body)
    end = body.find("\n.endc", found.end() if found else 0)
    if not found or end < 0:
        raise RunError("spice/driver.sp prints no code_pd before its control block ends")
    ngspice.write_deck(corner, "driver", body[:found.end()] + body[end:])


def read_driver(text):
    return [int(ngspice.printed(text, "code_pu")), int(ngspice.printed(text, "code_pd"))]


@dataclass
class Characterisation:
    parameters: params.Parameters
    bias: Bias
    driver_code: list


def characterise(corner, run_name):
    """Every block run at the corner, two decks at a time, and the parameter set they give."""
    # the decks that need nothing from another
    driver_deck(corner)
    bias = bias_deck(corner)
    vref_node = vref_deck(corner)
    vref_levels_deck(corner)
    texts = ngspice.run_decks(corner, ["vref", "driver", "bias", "vref_levels"])
    driver_code = read_driver(texts["driver"])
    read_bias(corner, bias)

    # the decks that start from the settled bias or use the driver's code, longest first
    data = data_deck(corner, bias, driver_code)
    strobe = strobe_deck(corner, bias, driver_code)
    lines = lines_deck(corner, bias)
    noise_deck(corner, driver_code)
    texts |= ngspice.run_decks(corner, ["lines", "strobe", "data", "noise"])

    found = read_data(corner, data) | read_strobe(corner, strobe) | read_lines(corner, lines)
    found |= read_vref(corner, texts["vref"], vref_node)
    found |= read_noise(corner)
    found |= {"unit_ps": UNIT * 1e12, "step_ps": STEP * 1e12, "vref_char_code": VREF_CODE,
              "offset_sigma_mv": OFFSET_SIGMA * 1e3, "jitter_ps": JITTER_RMS * 1e12, "bias_settle_ns": bias.settle * 1e9,
              "vdd": corner.vdd, "driver_code_pu": driver_code[0], "driver_code_pd": driver_code[1]}
    parameters = params.Parameters(found, f"model/characterise.py at {corner.name} ({run_name})")
    return Characterisation(parameters, bias, driver_code)


def figures(parameters):
    """The characterisation's own figures for the bench's output."""
    steps = {name: measure.edge_step_figures(parameters[f"{name}_rise_ps"], parameters[f"{name}_fall_ps"])
             for name in ("dqs", "deskew")}
    return {
        "strobe_path_ps": parameters["strobe_rise_ps"], "strobe_path_fall_ps": parameters["strobe_fall_ps"],
        "data_path_ps": parameters["data_ps"], "table_miss_ps": parameters["table_miss_ps"],
        "table_pooled_ps": parameters["table_pooled_ps"], "dq_swing_mv": 1e3 * parameters["step_dq_rise"][-1],
        "dqs_step_max_ps": steps["dqs"]["step_max"], "dqs_range_ps": steps["dqs"]["range"],
        "deskew_step_max_ps": steps["deskew"]["step_max"], "deskew_range_ps": steps["deskew"]["range"],
        "line_repeat_ps": max(parameters["line_repeat_rise_ps"], parameters["line_repeat_fall_ps"]),
        "bias_settle_ns": parameters["bias_settle_ns"], "vref_settle_ns": parameters["vref_settle_ns"],
        "vref_gain": parameters["vref_gain"], "noise_mv": parameters["noise_mv"],
    }

#!/usr/bin/env python3
"""Writes analog/rx_vref.spice: the 630-unit ladder, the 8x8 mux and its decoders are too regular to type."""

import sys
from pathlib import Path

UNIT = "sky130_fd_pr__res_high_po w=5.73 l=1 m=2"
HALF = "sky130_fd_pr__res_high_po w=5.73 l=1 m=4"
# NMOS fingers stay under 0.7 um. An NMOS finger of 0.84 um or more that is on with no current through it
# never converges in ngspice at ff and -40 C, so every dc point of a bench fell back to gmin stepping.
NMOS_SMALL = "W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42"
GATE = "W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26"
GATE_NMOS = "W=0.84 L=0.15 nf=2 ad=0.1218 as=0.2436 pd=1.42 ps=2.84"
SWITCH = "W=4.8 L=0.15 nf=7 ad=0.7954 as=0.7954 pd=7.806 ps=7.806"
BELOW, ABOVE = 31, 535


def ladder(lines):
    lines += ["* ladder below code 0, 31.5 units",
              "* Every unit is the same pair of w=5.73 l=1 devices (65 ohm, 44 uA in the string), so the taps and",
              "* both ends keep their ratio to vdd over corners. About half of a unit is head resistance."]
    previous = "vss"
    for index in range(1, BELOW + 1):
        lines.append(f"XRL{index} {previous} low{index} vss {UNIT}")
        previous = f"low{index}"
    lines += [f"XRL{BELOW + 1} {previous} tap0 vss {HALF} $ half unit puts code 0 at vdd/20", ""]

    lines.append("* tap ladder, one unit a step (vdd/630, 2.86 mV at 1.8 V)")
    lines += [f"XRT{index} tap{index - 1} tap{index} vss {UNIT}" for index in range(1, 64)]
    lines.append("")

    lines += [f"* ladder above code 63, {ABOVE}.5 units",
              f"XRH0 tap63 high1 vss {HALF} $ half unit puts code 63 at 0.15 vdd"]
    for index in range(1, ABOVE + 1):
        following = f"high{index + 1}" if index < ABOVE else "vdd"
        lines.append(f"XRH{index} high{index} {following} vss {UNIT}")
    lines.append("")


def decoder(lines, title, bits, output, prefix):
    lines.append(title)
    for line in range(8):
        inputs = [f"code{bit}" if (line >> (2 - place)) & 1 else f"code{bit}_n" for place, bit in enumerate(bits)]
        low, high = f"{output}{line}_n", f"{output}{line}"
        lines += [
            f"XMN{prefix}{line}a {low} {inputs[0]} {low}_stack1 vss sky130_fd_pr__nfet_01v8 {GATE_NMOS}",
            f"XMN{prefix}{line}b {low}_stack1 {inputs[1]} {low}_stack2 vss sky130_fd_pr__nfet_01v8 {GATE_NMOS}",
            f"XMN{prefix}{line}c {low}_stack2 {inputs[2]} vss vss sky130_fd_pr__nfet_01v8 {GATE_NMOS}",
        ]
        lines += [f"XMP{prefix}{line}{name} {low} {signal} vdd vdd sky130_fd_pr__pfet_01v8 {GATE}"
                  for name, signal in zip("abc", inputs)]
        lines += [f"XMN{prefix}{line}z {high} {low} vss vss sky130_fd_pr__nfet_01v8 {NMOS_SMALL}",
                  f"XMP{prefix}{line}z {high} {low} vdd vdd sky130_fd_pr__pfet_01v8 {GATE}"]
    lines.append("")


def netlist():
    lines = ["* rx_vref: 64-tap res_high_po VREF ladder with an 8x8 NMOS mux (written by analog/rx_vref.py)", "",
             ".subckt rx_vref code5 code4 code3 code2 code1 code0 vref vdd vss", ""]
    ladder(lines)

    lines += ["* NMOS fingers stay under 0.7 um: a wider finger that is on with no current through it never",
              "* converges in ngspice at ff and -40 C", ""]
    lines.append("* code complements, minimum size for static codes")
    for bit in range(6):
        lines += [f"XMN_inv{bit} code{bit}_n code{bit} vss vss sky130_fd_pr__nfet_01v8 {NMOS_SMALL}",
                  f"XMP_inv{bit} code{bit}_n code{bit} vdd vdd sky130_fd_pr__pfet_01v8 {GATE}"]
    lines.append("")
    decoder(lines, "* tap decoder, code2..code0, minimum NAND3 and inverter", [2, 1, 0], "tap_sel", "T")
    decoder(lines, "* group decoder, code5..code3, minimum NAND3 and inverter", [5, 4, 3], "group_sel", "G")

    lines.append("* first level, tap within each group, W=4.8 in seven fingers for 215 ohm against up to 5 kohm of tap")
    lines += [f"XMS{group}_{tap} tap{8 * group + tap} tap_sel{tap} group{group} vss sky130_fd_pr__nfet_01v8 {SWITCH}"
              for group in range(8) for tap in range(8)]
    lines.append("")
    lines.append("* second level, group to vref, W=4.8 for 215 ohm")
    lines += [f"XMG{group} group{group} group_sel{group} vref vss sky130_fd_pr__nfet_01v8 {SWITCH}" for group in range(8)]
    lines.append("")
    lines += ["* decap",
              "XC1 vref vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2 $ 2.5 pF for the mux edges, the bits' own filters carry the rest",
              ""]

    lines.append("* wire estimates")
    lines += [f"Cw_group{group} group{group} vss 5f $ wire estimate, group bus along its eight taps" for group in range(8)]
    lines += [f"Cw_tap_sel{tap} tap_sel{tap} vss 8f $ wire estimate, across all eight groups" for tap in range(8)]
    lines += [f"Cw_group_sel{group} group_sel{group} vss 3f $ wire estimate" for group in range(8)]
    lines += ["Cw_vref vref vss 10f $ wire estimate, mux to decap", "", ".ends rx_vref"]
    return "\n".join(lines) + "\n"


if __name__ == "__main__":
    target = Path(__file__).with_suffix(".spice")
    if sys.argv[1:] == ["--check"]:
        sys.exit(0 if target.read_text() == netlist() else 1)
    target.write_text(netlist())

damrx datasheet
===============

damrx is the read-path receiver of an LPDDR-style DRAM interface on SKY130 at 1.8 V. One bit slice receives DQ at
1.6 Gb/s, equalises it with a source-degenerated PMOS CTLE against VREF and samples it at half rate with two
StrongARM slicers, one on each strobe edge. The forwarded strobe passes through a copy of the same CTLE, a squarer,
a preamble gate, a 6-bit DQS delay line and a 5-bit per-bit deskew line, which makes the two slicer clocks. Because
the data CTLE and the strobe amplifier are the same cell with the same load, their delays track over corners. A
byte shares one strobe path, one VREF ladder and one bias block among eight bit slices.

Every figure here is from the schematic netlists with estimated wire loads, simulated in ngspice with the kit's
models; nothing is extracted yet. Each table names the run that made it.

Blocks
------

.. list-table::
   :header-rows: 1
   :widths: 18 52 30

   * - Cell
     - Function
     - Main sizes
   * - rx_term
     - Ground termination at every pad, five legs of 200 ohm (res_high_po in series with an NMOS switch)
     - 184 ohm of poly and a W=48 switch a leg
   * - rx_vref
     - 64-tap res_high_po ladder from 90 to 270 mV (vdd/20 to 0.15 vdd), two-level 8x8 NMOS mux, 2.5 pF decap
     - 630 identical 65 ohm units, 44 uA
   * - rx_bias
     - Constant-gm bias for the CTLE tails, and a switched-capacitor reference for the delay cells, clocked by
       ref_clk
     - 40 uA delay reference from two banks of 48 MIM units, 120 uA in all at tt
   * - rx_ctle
     - Pseudo-differential CTLE, PMOS pair with n-well on the source, RS and CS between the sources, poly loads
     - W=180 L=0.2 pair, RS 560 ohm, CS 2.9 pF, RL 400 ohm, 1 mA a side
   * - rx_slicer
     - PMOS-input StrongARM that samples on the rising edge of its clock and ends in an SR latch
     - W=28 L=0.2 pair
   * - rx_dqs_squarer
     - Differential to CMOS strobe, with a designed offset toward low so that an undriven strobe reads low
     - 45 mV idle offset, 0.42 mA
   * - rx_dqs_gate
     - Latch that takes arm only while the strobe is low, then an AND gate; clr closes it at once
     - minimum-size logic
   * - rx_dqs_delay
     - Two one-shot ramp cells for each strobe edge with switched MIM loads, an output latch set by the rising
       side and cleared by the falling side, 3 thermometer bits over 3 binary bits
     - unit 1.5 x 1.95 um MIM, 63 units a side, W=32 L=0.25 sources
   * - rx_deskew
     - Per-bit 5-bit line of one one-shot ramp cell for each edge, ending in a complementary buffer (clk, clkb)
     - same unit, 31 units a side, W=47 L=0.25 sources
   * - rx_clkdiv
     - div2 and div4 of the deskewed strobe, cleared by clr
     - static master-slave flops
   * - rx_demux
     - Parallel capture of eight bit positions, output latches that hold q while wclk is high
     - capture and output latches

The cells rx_dq_front (CTLE with its slicer pair and an idle squarer that matches the strobe amplifier's load) and
rx_lane (one bit slice with the whole strobe path) are built from these.

Ports of rx_lane
----------------

.. list-table::
   :header-rows: 1
   :widths: 22 12 66

   * - Port
     - Direction
     - Function
   * - dq, dqs_t, dqs_c
     - in
     - Pads, each with its own termination
   * - term_en[4:0]
     - in
     - Termination legs, 1 = on
   * - vref_code[5:0]
     - in
     - VREF tap, code 0 = vdd/20, code 63 = 0.15 vdd
   * - dqs_code[5:0], deskew_code[4:0]
     - in
     - DQS line and deskew codes, larger is later
   * - gate_arm, strobe_clr
     - in
     - Preamble gate arm, and the clear of gate and divider
   * - bias_en
     - in
     - Bias enable
   * - q[7:0], wclk
     - out
     - Eight bits a group and their write clock (div4 of the strobe)
   * - vdd, vss
     - supply
     - 1.8 V and ground

Codes and controls are 1.8 V CMOS levels from the logic.

Read sequence
-------------

The DRAM drives the strobe edge-aligned with the data. A read starts from an undriven strobe (both legs at 0 V),
which the squarer reads as low. The strobe is driven low for half a tCK, then toggles for a 2 tCK preamble, carries
the burst, and ends with a 1.5 tCK postamble with one toggle. The logic pulses strobe_clr and then raises gate_arm
in the idle gap before the preamble, and drops gate_arm at least one word clock (5 ns) after the postamble, while
the strobe is low.

The strobe path is several UIs longer than the data path, so bit j is sampled by the strobe edge sent m UIs before
it. We call m the strobe's whole-UI offset. The preamble's four edges sample the first m bits, and the FIFO's bit
slip drops the preamble samples. The divider counts rising clock edges from the first preamble edge, and wclk rises
on the third and then every fourth, so a group holds the samples of eight edges and the postamble's rising edge
writes the last group. With a group written on wclk, the bit slip is 8 - m.

The divider is cleared by strobe_clr only. An earlier version held it in reset while the gate was closed, but at ss with long
codes the postamble's write edge is still in the delay lines when the gate closes (see the failure notes).

VREF
----

rx_vref is one 64-tap ladder for the byte. Each bit's front (rx_dq_front) takes VREF through a filter of its own,
5.9 kohm of res_high_po and 5 pF of MIM, so what the other seven CTLE inputs kick onto the shared node reaches a
bit only after that filter. A bit's own kick lands on its own filter capacitor in phase with its data, so the CTLE
also carries 70 fF neutralisation capacitors from each input gate to the opposite output, which cancel most of the
charge that the input pair's gate-drain capacitance moves on a DQ edge. The VREF bench drives eight fronts, each
with its own PRBS7 and 150 ps edges as after the channel, and measures every bit's filtered VREF at its sampling instants.

The filter slows a code change. One code step settles in 100 to 185 ns and a change from one end of the ladder to
the other in up to 1.81 us at ss, so the sequencer steps VREF one code at a time with a short wait and waits the
full-scale time only after a jump (see Registers).

.. list-table:: VREF (``signoff sim signoff/damrx.toml vref`` at each corner, 2026-12-21)
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Largest move of a bit's filtered VREF at its sampling instants, own kick included, steps
     - 0.562
     - 0.460
     - 0.683
   * - Settling after a full-scale code change, ns
     - 1359
     - 1808
     - 1010
   * - Settling after one code step, ns
     - 137
     - 185
     - 100
   * - CPU time of the bench, s
     - 208
     - 180
     - 263

Delay lines and their reference
-------------------------------

A delay step is a switched MIM unit charged through the swing of a ramp by a mirrored current. The current comes
from a switched-capacitor resistor in rx_bias: two banks of 48 of the lines' own MIM units move C (vdd - ref_top)
each ref_clk period, and a PMOS follower drains them into the reference diode, so the current is C_ref times vdd/3
times f_ref. A step then goes as (C_unit / C_ref) times (swing / vdd) over f_ref, and the MIM spread, the poly
spread and the supply cancel. A slow amplifier holds ref_top at 2/3 vdd by trimming the follower gate, and a 5 kohm
and 3 pF filter takes the 100 MHz packets out of vbn_dly.

Each line cell is a one-shot. A rising edge on its trigger sets a run latch, which lets the ramp discharge into the
current source past the switched units. When the reader trips, its done pulse clears the latch and precharges the
ramp at once. So every edge starts from a full ramp, whatever the code or the time the strobe was idle, and a cell
can take a delay longer than the strobe's half period. Rising strobe edges run through their own cells and falling
edges through a second set behind an inverter, and an output latch is set by the one and cleared by the other. The
DQS line has two cells a side, the first with the odd segments and the second with the even segments and the
binary bits. The deskew has one cell a side and makes clk and clkb with a transmission gate against an inverter.

The lines need ref_clk running. When it stops, the current collapses within a few hundred nanoseconds and the lines
swallow the strobe. After a start or a restart from the operating point with the supply up, the reference settles
within 0.5 us (bias bench below), and the logic holds training and reads for twice that, counted in ref_clk cycles.
From a supply ramp the reference settles later than 0.5 us at ss, still within the logic's 1 us hold.

ngspice's operating point sees the switched capacitor as open, so every deck that uses the lines starts the slow
nodes of rx_bias (ref_top, amp_out, vbn_raw and vbn_dly) from a settling run at its corner and lets ref_clk run for
150 ns before the first strobe edge.
At ff the DQS line is still 1.8 ps slow 50 ns after such a start, and within 0.05 ps of the long run after 150 ns.
The two capacitor banks start from that run too. It is sampled with ref_clk low, when bank_a is passing its charge
to ref_top from a few millivolts above it, and a bank left to the operating point would lose that charge and slow
the lines by about 0.05%. rx_lane takes these six start values as parameters (bias_ref_top, bias_amp_out,
bias_vbn_raw, bias_vbn_dly, bias_bank_a and bias_bank_b), whose defaults are the settled values at tt, and it also
starts the lines' run latches and output latches idle, because the operating point can land on the balanced point of
a one-shot cell's loop, which then fires before any strobe edge.

A cell must finish its ramp, clear its run latch and refill the ramp within one strobe period, or the next edge
starts from a partly refilled ramp and leaves early. The DQS line's first cell is tightest, with up to 32 units on
its ramp. At ss, -40 C and 1.71 V the second edge of a burst at code 63 finds that ramp at 1.66 V, so it leaves
32 ps earlier than the first edge and 9 ps earlier than the later ones (scratch burst deck, see the failure note on
the cold refill). The dqs_delay sweep reads every code on the second pulse of a burst.

The lines also remember earlier codes a little. A unit that is switched off keeps part of its switch's charge on
its plate, 40 to 100 mV above vdd, until leakage takes it away, and vbn_dly sags by about 1 mV while the line runs
at large codes. Code 0 read right after code 63 is within 4.6 ps of code 0 after a settled start at every corner
(code_return rows), under half a step. Neither cause settles within tens of nanoseconds, so waiting after a code
change does not help, and none is needed.

.. list-table:: Delay lines and reference (``signoff sim signoff/damrx.toml`` with dqs_delay, deskew and bias at each corner, ``--at`` giving the corner's own temperature and supply, 2026-12-20)
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - DQS line: code-0 delay, range, largest step, ps; reversals (dqs_delay)
     - 673, 744, 13.5; 0
     - 822, 760, 14.2; 0
     - 593, 714, 12.6; 0
   * - DQS line: rise less fall delay at code 0 and 63, ps; supply current at code 0 and 63, mA (dqs_delay)
     - 21.6, 8.0; 1.17, 2.18
     - 25.1, 15.4; 1.14, 2.30
     - 19.7, 3.1; 1.22, 2.02
   * - Deskew: code-0 delay, range, largest step, ps; reversals (deskew)
     - 413, 276, 10.1; 0
     - 524, 291, 12.0; 0
     - 339, 267, 10.7; 0
   * - Deskew: duty error, clk against clkb, ps; supply current at code 31, mA (deskew)
     - 0.9, 1.4; 1.34
     - 7.9, 2.3; 1.38
     - 7.0, 1.2; 1.28
   * - First pulse after 20 ns idle, width lost against the third pulse, worst code, ps (dqs_delay; deskew)
     - 8.4; -0.3
     - 3.2; 1.5
     - 12.6; -0.8
   * - Settled-bias start against the long run, ps (dqs_delay; deskew)
     - 0.09; 0.03
     - 0.12; 0.02
     - 0.03; 0.13
   * - Code 0 right after the largest code against code 0 after the start, ps (dqs_delay; deskew)
     - 2.9; 0.8
     - 1.9; 0.9
     - 4.5; 2.8
   * - Reference current, uA; bias supply current, uA (bias)
     - 41.6; 120
     - 47.6; 127
     - 35.8; 114
   * - Reference settling after a start from the operating point with the supply up and after a restart, ns;
       ripple, % (bias)
     - 380, 450; 0.067
     - 430, 500; 0.040
     - 310, 390; 0.155

The bias bench loads vbn_dly with the sources of the DQS line and all eight deskew lines, as in the byte, and starts
from the operating point with the supply up. With that load the reference settles in 500 ns at ss, at the limit,
and in 520 ns at ss, -40 C and 1.71 V, within the 1 us for which the logic holds reads after a start.

The mean step at ss is 1.063 times the mean step at ff in the DQS line and 1.091 times in the deskew, against 2.2
for the first lane's vdd/R reference.

The crossed corners were run with ``signoff sim`` and ``--at temp=-40 --at vdd=1.71`` at ss and ``--at temp=105
--at vdd=1.71`` at ff (2026-12-20). The DQS line at ff, 105 C and 1.71 V was run with the bench's earlier 50 ns
start lead. Runs of the earlier lines at tt with high and with low resistors and capacitors
were not repeated.

.. list-table:: Crossed corners
   :header-rows: 1

   * - Figure (bench)
     - ss, -40 C, 1.71 V
     - ff, 105 C, 1.71 V
   * - DQS line: code-0 delay, range, largest step, ps; reversals; first pulse, ps (dqs_delay)
     - 812, 901, 16.9; 0; 4.7
     - 680, 643, 11.7; 0; 8.8
   * - Deskew: code-0 delay, range, largest step, ps; clk against clkb, ps (deskew)
     - 515, 325, 14.2; 2.6
     - 406, 238, 9.2; 3.0
   * - Settled-bias start against the long run, ps (dqs_delay; deskew)
     - 0.32; 0.16
     - 0.01; 0.04
   * - Reference settling after a start from the operating point with the supply up and a restart, ns; ripple,
       % (bias)
     - 490, 520; 0.059
     - 360, 390; 0.065

Between the two crossed temperature corners the mean step moves by 1.40 times in the DQS line and 1.37 times in the
deskew. Every row of the lines is met at both crossed corners. The DQS line's settled-bias start at ss cold reads
0.32 ps against 0.5 ps with its long and check runs at reltol=3e-5 (0.73 ps at reltol=1e-4).

From the device sizes (an estimate, not a simulation), the fixed capacitance on a ramp node is about 40 fF: the
precharge and switch drains, the reader and kicker, the off units' residue and the wire. That is a fifth of the
222 fF switched at the largest code of a DQS cell and of the 215 fF in a deskew cell.

Codes of the lane
-----------------

The lane's codes are the ones that the training sequencer finds on the real-number model at the same corner. The
model's parameters come from block simulations of the same netlists at that corner, and training runs on eight bits
with skews spread from -100 ps to +100 ps. The transistor lane is bit 7 (+100 ps) and takes the VREF code, the DQS
code, bit 7's deskew code and bit 7's slip. The DRAM driver's own calibration code comes from its bench at the same
corner. The model, its characterisation and the budget are described in ``doc/model.rst``.

.. include:: logic.rst

.. include:: registers.rst

Measured figures
----------------

From the CI run on a clean clone of commit be93280 (``bash .ci/run``, ``signoff run signoff/damrx.toml``,
2026-12-21), on the
schematic netlists with estimated wire loads. No layout is extracted yet. The lane compares 16 isolated bits and
112 seamless bits of PRBS7 with +100 ps of DQ skew and both neighbours on their own PRBS, and runs with the codes
that training found on the model at the same corner.

.. list-table:: Lane and model
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Errors / bits compared / bits missing
     - 0 / 128 / 0
     - 0 / 128 / 0
     - 0 / 128 / 0
   * - CTLE output eye height, mV; width, UI, as the span of phases where the inner eye is open with the
       threshold free at each phase (lane)
     - 266.5; 0.781
     - 210.6; 0.703
     - 273.2; 0.828
   * - Eye height in the model, mV; difference from the lane, %
     - 280.8; 5.4
     - 220.9; 4.9
     - 275.8; 0.9
   * - Receive energy, pJ/bit (termination excluded)
     - 9.33
     - 9.34
     - 10.24
   * - Training, word clocks; codes VREF, DQS, bit 7's deskew; bit 7's slip
     - 9,945; 31, 9, 25; 6
     - 10,341; 31, 30, 25; 5
     - 10,196; 27, 23, 27; 6
   * - Strobe path from the DQS pad to the slicer clock at the trained codes, lane / model, ps
     - 3019 / 3004
     - 3773 / 3755
     - 2847 / 2825
   * - Slicer clocks against the eye centre, clk / clkb, UI; model's prediction, UI
     - 0.058 / 0.022; 0.035
     - 0.113 / 0.069; 0.085
     - 0.009 / -0.008; -0.026
   * - Timing margin at 1e-12, UI (model estimate, 3 ps rms jitter and 7 mV offset sigma assumed)
     - 0.45
     - 0.38
     - 0.70
   * - Transistor deck, CPU seconds a simulated bit
     - 4.7
     - 5.4
     - 5.2

At the slicers' 0 V threshold the eye at ss is narrower than 0.6 UI, so the stretch row is missed.

.. list-table:: Blocks
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - CTLE boost at 800 MHz, dB; zero, MHz (ctle_ac)
     - 8.93; 110
     - 8.84; 84
     - 8.72; 147
   * - DQS amplifier less DQ CTLE delay, ps (tracking)
     - 58.5
     - 52.4
     - 57.6
   * - Strobe path at codes 0 and 0, ps; joint reach, ps; m; skew room, ps (strobe)
     - 1414; 1012; 3; 138
     - 1772; 1052; 4; 316
     - 1176; 976; 3; 287
   * - Pulses lost, write-edge faults, q changes after the last write edge (strobe)
     - 0, 0, 0
     - 0, 0, 0
     - 0, 0, 0
   * - Settled start against the long run, ps (strobe)
     - 0.036
     - 0.040
     - 0.081
   * - Squarer idle margin, least of 30 samples, mV; duty-cycle error, ps (dqs_idle)
     - 72.4
     - 66.5; 0.55
     - 72.6
   * - Demultiplexer hold after a write edge, ns; wclk delay, ps (demux)
     - 4.37; 394
     - 4.38; 511
     - 4.37; 313
   * - DRAM driver output resistance after calibration, ohm (driver)
     - 40.3
     - 39.7
     - 40.6

At ss, -40 C and 1.71 V the squarer's least idle margin is 50.2 mV and its duty-cycle error 48.6 ps. At tt the slicer
offset sigma over 30 mismatch samples is 3.9 mV (slicer_offset). The channel loses 10.62 dB at 800 MHz, and each
neighbour couples in at -28.3 dB (channel).

Crossed corners
---------------

Each block's shortest bench was run once at ss, -40 C and 1.71 V, at ff, 105 C and 1.71 V, and at tt with high and
with low resistors and capacitors (``make crossed``, 2026-12-20). Its table is in ``doc/crossed.rst``. The rows
that signoff can express there stand in the configuration with ``at``: the DQS line's step, monotonicity and
settled start and the deskew's clk and clkb match at ss cold, and the deskew's reach at ff hot. These figures miss
at the crossings:

- The squarer's duty-cycle error is 48.6 ps at ss cold, 15.1 ps at ff hot and 11.1 ps at tt with high R and C,
  against 10 ps (0.55 ps at ss).
- The delay reference settles in 520 ns at ss cold from the operating point with the supply up, against 500 ns.
  The logic holds reads for 1 us after a start.
- The strobe bench gives m = 4 at ss cold, as at ss.

The DQS line's settled start at ss cold, 0.73 ps in that run, is 0.32 ps with its long and check runs at
reltol=3e-5 (``signoff sim signoff/damrx.toml dqs_delay --corner ss --at temp=-40 --at vdd=1.71``, 2026-12-20),
and the strobe bench's, 3.07 ps there, is 0.058 ps with the banks started and a 150 ns lead.

The strobe bench at tt with high and with low R and C ran past its time limit in that run and gave no figures.
Run once more on the cheaper bench (``signoff sim build/crossed/damrx.toml strobe --corner tt_rc_high`` and
``tt_rc_low``, as model/crossed.py runs it, 2026-12-20), it meets every strobe row at both:

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, high R and C
     - tt, low R and C
   * - Strobe path at codes 0 and 0, ps
     - 1404.1
     - 1432.6
   * - Joint reach, ps
     - 1041.6
     - 976.3
   * - m
     - 3
     - 3
   * - Skew room, ps
     - 158.2
     - 121.5
   * - Pulses lost, write-edge faults, q changes after the last write edge
     - 0, 0, 0
     - 0, 0, 0
   * - Settled start against the long run, ps
     - 0.044
     - 0.093
   * - CPU, minutes
     - 14.9
     - 13.9

Every other row of every block is met at every crossing. The misses above stand in the pending list.

Known limitations
-----------------

These are open in this release, and each stands in the pending list of the sign-off configuration.

- **Strobe path length.** At ss the DQS line and the deskew are 822 and 524 ps long at code 0, against 550 ps for
  both in the insertion budget, after three recorded designs. The strobe path is then 1772 ps at codes 0 and 0,
  and m reaches 4 at the largest codes, where the preamble's four edges are all used. Training takes the earliest
  wrap that the deskews reach, so the lane ran at m of 3 or less at every corner.
- **Squarer duty cycle when cold.** The output inverter's correction of the designed offset grows when cold while
  the offset's own cost shrinks. Three attempts at a fix left it at 43 ps or more.
- **Drift.** At the slow process and fixed codes 0 and 0, the first lane's strobe path moved by 149 ps from -40 C
  to 105 C at 1.89 V, and by 296 ps from 1.89 V to 1.71 V at 105 C (``make drift``). It was not run again on the
  one-shot lines. Training must be repeated after a temperature change of 40 C or a supply change of 30 mV, and the
  controller raises retrain_req at that change (see Retraining).
- **Logic area.** rx_ctrl synthesises to 33,594 generic cells with 4,245 flip-flops, almost three times what the
  logic's flow can route in its time. The sequencer alone is 16,746 of them.
- **Termination.** The five equal legs give 33 to 48 ohm over the corners, with no calibration.
- **Release of the strobe.** When the DRAM releases DQS after the postamble, the CTLE's peaking turns the step into
  an overshoot that the squarer passes as one more pulse while the gate is still open. It comes after the last
  write edge and never makes one, and the strobe bench's row strobe_release_q checks in every run that no q output
  changes after the burst's last write edge.

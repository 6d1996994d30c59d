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
     - 64-tap res_high_po ladder from 90 to 270 mV (vdd/20 to 0.15 vdd), two-level 8x8 NMOS mux, 10 pF decap
     - 630 identical 65 ohm units, 44 uA
   * - rx_bias
     - Constant-gm bias for the CTLE tails, and a vdd/R reference for the delay cells
     - 20 uA delay reference, 82 uA in all at tt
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
     - Six current-starved stages with switched MIM loads (NMOS to vss on nodes that idle low, PMOS to vdd on
       nodes that idle high), 3 thermometer bits over 3 binary bits
     - unit 1.5 x 1.95 um MIM
   * - rx_deskew
     - Per-bit 5-bit switched-load line ending in a complementary buffer (clk, clkb)
     - input inverter W=2/1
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

From one ``signoff run signoff/damrx.toml`` of 2026-12-20, on the transistor netlists with estimated wire loads (no
layout is extracted yet).

.. list-table:: Lane, 16 isolated bits and 128 seamless bits of PRBS7, +100 ps of DQ skew, both neighbours on PRBS
   :header-rows: 1

   * - Figure
     - tt
     - ss
     - ff
   * - Errors / bits compared
     - 0 / 144
     - 0 / 144
     - 0 / 144
   * - CTLE output eye height, mV
     - 194.3
     - 169.6
     - 209.4
   * - CTLE output eye width, UI
     - 0.797
     - 0.578
     - 0.875
   * - Receive energy, pJ/bit (termination excluded)
     - 7.72
     - 7.40
     - 8.84
   * - Slicer clock against the eye centre, UI (clk, clkb; stand-in rule's prediction)
     - -0.143, -0.136; -0.133
     - -0.046, -0.023; -0.029
     - 0.004, 0.039; -0.016
   * - Codes: DQS, deskew, VREF; m; bit slip
     - 9, 0, 23; 2; 6
     - 18, 0, 27; 3; 5
     - 63, 0, 17; 2; 6
   * - q samples unsteady at the write edges
     - 0
     - 0
     - 0

.. list-table:: Blocks
   :header-rows: 1

   * - Figure (bench)
     - tt
     - ss
     - ff
   * - CTLE boost at 800 MHz, dB; zero, MHz (ctle_ac)
     - 9.23; 111
     - 9.35; 85
     - 8.87; 149
   * - DQS line: code-0 delay, range, largest step, ps (dqs_delay)
     - 701, 658, 13.5
     - 927, 933, 19.3
     - 536, 425, 9.2
   * - Deskew: code-0 delay, range, largest step, ps (deskew)
     - 521, 347, 15.4
     - 667, 468, 18.6
     - 412, 237, 12.5
   * - First pulse after 20 ns idle, width lost at the shortest and longest code, ps (dqs_delay; deskew)
     - 6, 28; 2, 23
     - 8, 249; 8, 55
     - 9, 9; 1, 4
   * - DQS amplifier less DQ CTLE delay, ps (tracking)
     - -11.8
     - -31.4
     - -6.4
   * - Strobe path at codes 0 and 0, ps; joint reach, ps; m (strobe)
     - 1586; 1001; 3
     - 2074; 2665; 5
     - 1243; 641; 2
   * - Write-edge faults over eight isolated bursts (strobe)
     - 0
     - 2
     - 0
   * - Demultiplexer hold after a write edge, ns; wclk delay, ps (demux)
     - 4.38; 393
     - 4.38; 511
     - 4.37; 313
   * - DRAM driver output resistance after calibration, ohm (driver)
     - 39.5, 40.3
     - 40.0, 39.7
     - 40.5, 40.6

At tt the slicer offset sigma over 30 mismatch samples is 3.9 mV (slicer_offset), and the squarer's idle margin
beyond its hysteresis is 20.9 to 70.3 mV over 30 samples (dqs_idle). The channel loses 10.62 dB at 800 MHz, and
each neighbour couples in at -28.3 dB (channel).

Known limitations
-----------------

These are open in this release, and each stands in the pending list of the sign-off configuration.

- **Lane figures above.** They were taken with the earlier stand-in code rule, before the lane took its codes from
  training on the model.
- **Strobe path at the slow corner.** At ss the first strobe pulse after an idle strobe loses 249 ps in the DQS
  line at code 63 and 55 ps in the deskew at code 31, and with DQS code 63 the burst is framed one strobe edge
  late (dqs_delay, deskew and strobe benches in the signoff run of 2026-12-20). A code scan of the DQS line alone
  at ss keeps the loss within 30 ps up to about code 32 (a scratch run, see the failure notes), and the lane at ss
  runs clean at DQS code 18 (same signoff run). The
  strobe path is also five UIs longer than the data path at the middle of its reach at ss, against the three that
  the preamble allows, so the lane at ss takes a target off the middle of the reach. At ss, -40 C and 1.71 V with
  the longest codes (a point inside the operating range but not a sign-off corner) the lines swallow the strobe
  altogether (``make drift``).
- **Drift.** At the slow process and fixed codes 0 and 0, the strobe path moved by 149 ps from -40 C to 105 C at
  1.89 V, and by 296 ps from 1.89 V to 1.71 V at 105 C (``make drift``), about 1 ps per degree and 1.6 ps per mV.
  Training must be repeated after a temperature change of 40 C or a supply change of 30 mV, which keeps the drift
  under 0.1 UI, and the controller raises retrain_req at that change (see Retraining).
- **DQ to DQS tracking.** The delay difference between the DQ CTLE and the DQS amplifier moves by 25.0 ps over the
  corners, against a goal of 15 ps (tracking bench in the signoff run of 2026-12-20). The DQ CTLE sees a single-ended swing against a fixed VREF, while the DQS
  amplifier sees the full differential swing of the strobe, twice as large, and the two respond differently as
  the CTLE's bandwidth moves with the corner.
- **VREF kickback.** Eight CTLE inputs switching together kick VREF by 41 mV peak to peak at tt
  and 47 mV at ff (``signoff sim signoff/damrx.toml vref``, 2026-12-19). The lane carries
  one switching CTLE and seven static gate loads, so it can't show this.
- **Termination.** The five equal legs give 33 to 48 ohm over the corners, with no calibration (``signoff sim
  signoff/damrx.toml term``, 2026-12-19).
- **Squarer idle margin.** Over 30 mismatch samples the margin is 21 to 70 mV, with a mean of 47 mV and a sigma
  of 13 mV, so the designed offset is about 3.5 sigma rather than four (dqs_idle bench in the signoff run of
  2026-12-20). Every sample idles low.
- **Release of the strobe.** When the DRAM releases DQS after the postamble, the CTLE's peaking turns the step into
  an overshoot that the squarer passes as one more pulse while the gate is still open. It comes after the last
  write edge, never makes a write edge and never opens the demultiplexer's output latches, and the strobe bench
  counts it.

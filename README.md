# damrx

damrx is the read-path receiver of an LPDDR-style DRAM interface on SKY130 at 1.8 V. A bit slice receives DQ at
1.6 Gb/s with its forwarded differential strobe (DQS_t, DQS_c), equalises the data with a source-degenerated CTLE
against VREF and samples it at half rate with two slicers, one on each strobe edge. The strobe goes through a copy
of the same CTLE, a squarer, a preamble gate, a 6-bit DQS delay line and a 5-bit deskew line a bit, so both paths
track over corners. A byte is eight bit slices sharing one strobe path, one VREF ladder and one bias block. The IP
ships with its read logic (FIFOs, APB registers, PRBS7 checkers and a training sequencer, in rtl/) and a
real-number SystemVerilog model of the byte (model/), on which the sequencer trains the codes that the transistor
lane then runs with.

```
 DRAM side (bench)                         damrx bit slice
 driver --DQ channel--> pad --+-- rx_term
                              +-- rx_dq_front: VREF filter, rx_ctle --+-- rx_slicer A (clk)  --+-- rx_demux --> q[7:0], wclk
 rx_vref (byte) --------------/                                       +-- rx_slicer B (clkb) --+       ^
 driver x2 --DQS channels--> pads -- rx_term x2                                                       | div2, div4
   -- rx_ctle copy (DQS amp) -- rx_dqs_squarer -- rx_dqs_gate -- rx_dqs_delay -- rx_deskew -- clk, clkb -- rx_clkdiv
 rx_bias (byte): constant-gm CTLE bias, switched-capacitor delay reference clocked by ref_clk

 q[7:0], wclk (x8) --> rx_read_fifo (x8) --> rx_ctrl --> 128-bit read words
                        rx_train, rx_centre, prbs7_check (x8), rx_regs (APB) --> term, VREF, DQS, deskew codes, slips
```

## Results

The table gives every row of the specification and the project's own main rows from one run of CI (`bash .ci/run`
on a clean clone of commit be93280, `signoff run signoff/damrx.toml`, 2026-12-21), on the schematic netlists with estimated wire
loads. Nothing is extracted yet. tt is 1.8 V and 25 C, ss 1.71 V and 105 C with high R and C, ff 1.89 V and -40 C
with low R and C. The lane runs with the codes that the training sequencer found on the real-number model at the
same corner, and the margin at 1e-12 is the model's statistical estimate.

| Figure | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| PRBS7 errors / bits compared, transistor lane | 0 errors, at least 127 bits | 0 / 128 | 0 / 128 | 0 / 128 | met |
| Bits sent that never reach the FIFO | 0 | 0 | 0 | 0 | met |
| CTLE output eye height, mV | at least 90 at ss | 266.5 | 210.6 | 273.2 | met |
| CTLE output eye width, UI: span of phases where the inner eye is open with the threshold free at each phase | at least 0.6 at ss (stretch) | 0.781 | 0.703 | 0.828 | missed |
| Receive energy, pJ/bit, termination excluded | at most 18 at tt | 9.33 | 9.34 | 10.24 | met |
| Model against lane eye height, % | at most 20 | 5.4 | 4.9 | 0.9 | met |
| Training on the model, word clocks | at most 20,000 | 9,945 | 10,341 | 10,196 | met |
| Trained codes: VREF, DQS, bit 7's deskew, bit 7's slip | | 31, 9, 25, 6 | 31, 30, 25, 5 | 27, 23, 27, 6 | |
| Timing margin at 1e-12, UI (model estimate) | at least 0.3 (stretch) | 0.45 | 0.38 | 0.70 | met |
| CTLE boost at 800 MHz, dB | at least 7 | 8.93 | 8.84 | 8.72 | met |
| Slicer offset sigma, 30 samples, mV | at most 7 | 3.92 | | | met |
| DQS line largest step / range, ps | at most 20 / at least 640 | 13.5 / 744 | 14.3 / 760 | 12.6 / 714 | met |
| Deskew largest step / range, ps | at most 20 / at least 230 | 10.1 / 276 | 11.9 / 291 | 10.7 / 267 | met |
| Mean step at ss over ff, DQS line / deskew | under 1.4 (goal) | | 1.064 / 1.090 | | met |
| First strobe pulse after idle, width lost, DQS line / deskew, ps | within 30 | 8.4 / -0.3 | 3.2 / 1.6 | 12.6 / -0.8 | met |
| DQS amplifier less DQ CTLE delay, ps | spread at most 15 (goal) | 58.5 | 52.4 | 57.6 | spread 6.1, met |
| Strobe whole-UI offset m, largest of four code corners | at most 3 | 3 | 4 | 3 | missed at ss |
| Strobe pulses lost / write-edge faults | 0 / 0 | 0 / 0 | 0 / 0 | 0 / 0 | met |
| Strobe settled start against the long run, ps | at most 0.5 | 0.036 | 0.040 | 0.081 | met |
| Delay reference settling after a start from the operating point with the supply up, ns; ripple, % | at most 500; at most 0.3 | 380; 0.067 | 430; 0.040 | 310; 0.155 | met from the operating point; missed at ss from a supply ramp |
| Each bit's filtered VREF kick at its sampling instants, steps | at most 1 | 0.562 | 0.460 | 0.683 | met |
| Squarer idle margin, least of 30 samples, mV | at least 0 | 72.4 | 66.5 | 72.6 | met, 50.2 at ss cold |
| Squarer duty-cycle error, ps | at most 10 at ss | | 0.55 | | met, 48.6 at ss cold missed |
| Demultiplexer hold after a write edge, ns | at least 2 | 4.37 | 4.38 | 4.37 | met |
| Channel loss / neighbour coupling at 800 MHz, dB | at least 10 / at least -30 | 10.62 / -28.3 | | | met |
| DRAM driver output resistance after calibration, ohm | 36 to 44 | 40.3 | 39.7 | 40.6 | met |
| Logic bench: failed checks, closed-channel flag, unknown outputs after reset | 0, 1, 0 | 0, 1, 0 | | | met |
| Logic bench: forced step time-outs that raised their flag and restored the default codes | 6 | | | | not built |
| Logic flow slacks and violations | | | | | not built |

At the slicers' 0 V threshold the eye at ss is narrower than 0.6 UI, so the stretch row is missed.

The crossed corners (ss at -40 C and 1.71 V, ff at 105 C and 1.71 V, tt with high and with low R and C) are in
the datasheet. In the same CI run the DQS line at ss cold has a largest step of 16.9 ps, a settled start of
0.32 ps and clk/clkb within 2.6 ps, and the deskew at ff hot spans 237 ps.

In that CI run the transistor lane's deck cost 4.7, 5.4 and 5.2 CPU seconds a simulated bit at tt, ss and ff, and
the whole lane bench 15.0, 16.0 and 17.4 CPU minutes (characterisation, training and the deck).

`signoff run` ends SIGNOFF OPEN: every item that is not met stands in `signoff/pending` with its figure and reason,
and CI prints that list. The open items of this design are the strobe's whole-UI offset at ss (m = 4 at the
largest codes, because the delay lines at code 0 are longer than the insertion budget), the squarer's duty-cycle
error at ss, -40 C and 1.71 V, the logic's area, the stretch eye width at the slicers' threshold and the delay
reference's settling from a supply ramp. The parts of the specification not built yet are the drawn DQ front, the
logic's flow, the logic bench's forced step time-outs, the planted circuit faults and the IBIS-AMI view.

## CI time

The CI run above took 28.0 minutes of wall time and 203 CPU minutes (12,031 s user and 126 s system) on 8 cores,
with nothing else on the machine, against the 30 minutes that CI aims at. signoff starts the benches in the order of
their first row, so the strobe bench, whose rows are the project's own, starts after about 11 minutes. It runs its
five short runs side by side once its long run has settled the bias, and ends about 10 to 13 minutes later.

## Set-up and use

The machine needs ngspice, Icarus Verilog (iverilog and vvp), Python 3 with venv, GNU make, the SKY130 PDK under
`$PDK_ROOT`, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off.
SIGNOFF OPEN means that every failing item is on the pending list.

Two commands set up a fresh machine and run:

| Command | What it does |
|---|---|
| `make lane` | Sets up the Python environment, characterises the blocks, trains on the model and runs the transistor lane at tt with the trained codes, and writes `doc/plots/lane_eye_tt.png` (15 to 17.4 CPU minutes and 16 to 19 minutes of wall time a corner in the CI run on commit be93280) |
| `make test` | Sets up the Python environment and runs the tests of the project's own measurements and scripts |

Other targets:

| Command | What it does |
|---|---|
| `make model CORNER=ss` | Characterisation, training on the model and the budget at one corner, with the training trace and bathtub plots |
| `make bench BENCH=ctle_ac CORNER=ss` | One bench at one corner, through `signoff sim` |
| `make crossed` | Each block's shortest bench at the crossed corners, into `doc/crossed.rst` (about 4 CPU hours) |
| `make drift` | The strobe path at fixed codes over temperature and supply at ss |
| `make dqs-sweep` | The transistor lane at tt with the trained DQS code and three steps either way (about three hours) |
| `make signoff` | `signoff run` on the whole configuration, as CI does |

CI runs `.ci/run`: set-up, `make test`, `signoff run` on every configuration in `signoff/`, and the pending list.

## Documents

| Document | Contents |
|---|---|
| `doc/datasheet.rst` | Blocks, ports, read sequence, VREF, delay lines, read logic and registers, measured figures, limitations |
| `doc/model.rst` | The real-number model, its characterisation and the budget |
| `doc/design_review.rst` | The review findings DR1 to DR30, each with its fix and covering test or run |
| `doc/crossed.rst` | Each block's shortest bench at the crossed corners |
| `doc/failures/` | One short note for each design failure met, with its cause and fix |

## Layout of the repository

| Folder | Contents |
|---|---|
| analog | one hand-written SPICE subcircuit a block |
| dram | the bench's far end: DRAM driver in transistors and the RLGC channel with neighbours |
| spice | ngspice benches |
| model | the real-number model, characterisation, corner script, budget, measurements and plots |
| rtl | SystemVerilog read logic: FIFOs, register block, PRBS7 generator and checker, sequencer and controller |
| tb | testbenches of the logic, the DRAM model and the logic bench |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| tests | tests of the project's own measurements and scripts, with their cases and planted faults |
| doc | datasheet, model, design review, crossed corners, failure notes and plots |

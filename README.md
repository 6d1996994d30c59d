# damrx

damrx is the read-path receiver of an LPDDR-style DRAM interface on SKY130 at 1.8 V. It receives one DQ bit at
1.6 Gb/s with its forwarded differential strobe (DQS_t, DQS_c), equalises the data with a source-degenerated CTLE
against VREF ahead of the retiming slicers, and amplifies the strobe with a copy of the same CTLE so that both paths
track over corners. A byte is eight such bit slices sharing one strobe path, one VREF ladder and one bias block.
The training sequencer and register block (rtl/) and the real-number SystemVerilog model (model/) complete the IP,
and what is still open stands in the pending list.

```
 DRAM side (bench)                       damrx lane
 driver --DQ channel--> pad --+-- rx_term
                              +-- rx_ctle (DQ vs VREF) --+-- rx_slicer A (clk)  --+-- rx_demux --> q[7:0], wclk
 rx_vref ---------------------/                          +-- rx_slicer B (clkb) --+      ^
 driver x2 --DQS channels--> pads -- rx_term x2                                         | div2, div4
   -- rx_ctle copy (DQS amp) -- rx_dqs_squarer -- rx_dqs_gate -- rx_dqs_delay -- rx_deskew -- clk, clkb -- rx_clkdiv
 rx_bias feeds both CTLEs and the delay cells
```

## Results

All figures are from one `signoff run signoff/damrx.toml` of 2026-12-20 on the transistor netlists (schematic
with estimated wire loads), at the three corners of the specification: tt (1.8 V, 25 C), ss (1.71 V, 105 C, high
R and C) and ff (1.89 V, -40 C, low R and C).

| Figure | Limit | tt | ss | ff | State |
|---|---|---|---|---|---|
| PRBS7 errors in the transistor lane (bits compared) | 0 | 0 (144) | 0 (144) | 0 (144) | met |
| CTLE output eye height, mV | at least 90 at ss | 194 | 170 | 209 | met |
| CTLE output eye width, UI | at least 0.6 at ss (stretch) | 0.80 | 0.58 | 0.88 | missed at ss |
| Receive energy, pJ/bit, termination excluded | at most 18 at tt | 7.72 | 7.40 | 8.84 | met |
| CTLE boost at 800 MHz, dB | at least 7 | 9.23 | 9.35 | 8.87 | met |
| Slicer offset sigma, 30 samples, mV | at most 7 | 3.92 | | | met |
| DQS line step / range, ps | step at most 20, range at least 400 at ff | 13.5 / 744 | 14.3 / 760 | 12.6 / 714 | met |
| Deskew step / range, ps | step at most 20, range at least 210 at ff | 10.1 / 276 | 12.0 / 291 | 10.7 / 267 | met |
| DQS less DQ amplifier delay, ps (spread goal 15) | stretch | -11.8 | -31.4 | -6.4 | spread 25.0, missed |
| Strobe whole-UI offset m at mid-reach | at most 3 | 3 | 5 | 2 | missed at ss |
| Write-edge faults, eight isolated bursts | 0 | 0 | 2 | 0 | missed at ss |
| First strobe pulse width lost against the third, DQS line, worst of four codes, ps | within 30 | 8.5 | 3.4 | 12.2 | met |
| First strobe pulse width lost against the third, deskew, worst of four codes, ps | within 30 | -0.3 | 1.5 | -0.8 | met |
| Delay reference settling after a start / a restart, ns | at most 500 | 380 / 450 | 430 / 500 | 310 / 390 | met |
| Delay reference ripple, % (ps on 1.5 ns of ramps) | at most 0.3 | 0.067 (1.0) | 0.040 (0.6) | 0.155 (2.3) | met |
| Mean step at ss over mean step at ff, DQS line / deskew | under 1.4 | | 1.063 / 1.091 | | met |
| clk against clkb, worst over the codes, ps | at most 5 | 1.4 | 2.3 | 1.2 | met |
| Settled-bias start against the long run, DQS line / deskew, ps | at most 0.5 | 0.20 / 0.03 | 0.35 / 0.02 | 0.04 / 0.10 | met |
| Code 0 right after the largest code against code 0 after the start, DQS line / deskew, ps | at most 5 | 2.9 / 0.8 | 1.9 / 0.9 | 4.5 / 2.8 | met |
| Squarer idle margin, least of 30 samples, mV | at least 0 | 20.9 | | | met |
| First strobe pulse width lost against the third, DQS line, worst of four codes, ps | within 30 | 6.5 | 3.7 | 15.8 | met |
| First strobe pulse width lost against the third, deskew, worst of four codes, ps | within 30 | 1.8 | 0.9 | 1.8 | met |
| Delay reference settling after a start / a restart, ns | at most 500 | 280 / 360 | 350 / 400 | 270 / 310 | met |
| Delay reference ripple, % (ps on 1.5 ns of ramps) | at most 0.3 | 0.092 (1.4) | 0.053 (0.8) | 0.218 (3.3) | met |
| Mean step at ss over mean step at ff, DQS line / deskew | under 1.4 | | 1.005 / 1.137 | | met |
| clk against clkb, worst over the codes, ps | at most 5 | 4.0 | 5.0 | 3.4 | met |
| Settled-bias start against the long run, DQS line / deskew, ps | at most 0.5 | 0.79 / 0.31 | 0.63 / 0.89 | 0.77 / 0.17 | missed |
| Squarer idle margin, least of 30 samples, mV | at least 0 | 72.4 | 66.5 | 72.6 | met |
| Demultiplexer hold after a write edge, ns | at least 2 | 4.38 | 4.38 | 4.37 | met |
| Channel loss / neighbour coupling at 800 MHz, dB | at least 10 / at least -30 | 10.62 / -28.3 | | | met |
| DRAM driver output resistance after calibration, ohm | 36 to 44 | 39.5 to 40.3 | 39.7 to 40.0 | 40.5 to 40.6 | met |

The rows of the delay lines and the delay reference come instead from `signoff sim signoff/damrx.toml` runs of the
dqs_delay, deskew and bias benches at each corner on 2026-12-20, after the lines and their reference were redesigned
and the DQS cells were made to refill within a strobe period at ss cold; the lane, strobe and energy rows above
predate those changes. The lines also meet their rows at ss, -40 C and 1.71 V and at ff, 105 C and 1.71 V, except
the DQS line's settled-bias start at ss cold (0.73 ps against 0.5; see the crossed-corner table in
`doc/datasheet.rst`).

With the new lines the transistor lane at tt carries all 144 bits without error, with a 199 mV eye, 9.16 pJ/bit,
m = 2 and DQS code 27 (`signoff sim signoff/damrx.toml lane --corner tt`, 2026-12-20); ss and ff were not run. A
scratch copy of the strobe bench at ss, started from the settled bias at ss, gave 1722 ps from the DQS amplifier to
the slicer clock at codes 0 and 0, a joint reach of 1012 ps, m = 3 and no write-edge fault.

The strobe bench itself (`signoff sim signoff/damrx.toml strobe`, 2026-12-20, six bursts at each corner) gives:

| Figure | tt | ss | ff |
|---|---|---|---|
| Strobe path at codes 0 and 0, ps | 1384 | 1738 | 1149 |
| Joint reach of DQS line and deskew, ps | 990 | 1016 | 953 |
| Whole-UI offset m, largest of the code corners | 3 | 4 | 3 |
| Pulses lost / write-edge faults / q changes after the last write edge | 0 / 0 / 0 | 0 / 0 / 0 | 0 / 0 / 0 |
| Settled-bias start against the long run, ps (at most 0.5) | 0.66 | 0.84 | 0.38 |
| CPU time, minutes | 20.9 | 17.4 | 22.9 |

The lane's codes at each corner (DQS, deskew, VREF) were 9, 0, 23 at tt; 18, 0, 27 at ss; 63, 0, 17 at ff, with
the strobe's whole-UI offset m = 2, 3 and 2. The rows of the model, the training and the logic's flow are not built
yet, and every missed or unbuilt row stands in `signoff/pending` with its reason. `signoff run` therefore ends
SIGNOFF OPEN, not PASS.

Nothing is extracted yet.
The lane's codes now come from the sequencer trained on the real-number model at the same corner (see
`doc/model.rst`); the lane figures above were taken with the earlier stand-in code rule.

## Set-up and use

The machine needs ngspice, Python 3 with venv, GNU make, the SKY130 PDK under `$PDK_ROOT`, and `signoff`, the
project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off; SIGNOFF OPEN means that every
failing item is on the pending list (`signoff/pending`).

| Command | What it does |
|---|---|
| `make lane` | Sets up the Python environment, runs the transistor lane at the typical corner and writes `doc/plots/lane_eye_tt.png` |
| `make model` | Characterises the blocks, trains on the real-number model and runs the budget at one corner, and writes the training trace and bathtub plots |
| `make dqs-sweep` | Runs the transistor lane at tt with the trained DQS code and three steps either way of it, into `doc/sweeps/` (about three hours) |
| `make test` | Sets up the Python environment and runs the tests of the project's own measurements |
| `make bench BENCH=ctle_ac CORNER=ss` | One bench at one corner, through `signoff sim` |
| `make signoff` | `signoff run` on the whole configuration, as CI does |

CI runs `.ci/run`: set-up, `make test`, `signoff run` on every configuration in `signoff/`, and the pending list.

## Layout of the repository

| Folder | Contents |
|---|---|
| analog | one hand-written SPICE subcircuit a block |
| dram | the bench's far end: DRAM driver in transistors and the RLGC channel with neighbours |
| spice | ngspice benches |
| model | the lane and corner script, the measurement code and the plots |
| rtl | SystemVerilog read logic: FIFOs, register block, PRBS7 generator and checker, sequencer and controller |
| tb | testbenches of the logic, the DRAM model and the logic bench |
| signoff | the sign-off configuration, the copy of the locked limits and the pending list |
| tests | tests of the project's own measurements |
| doc | datasheet, design review, failure notes and plots |

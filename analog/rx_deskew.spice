* rx_deskew: 5-bit per-bit deskew of one-shot ramp cells with matched clk and clkb outputs

* The load unit and the ramp cell are those of rx_dqs_delay, with a larger current source, so
* each deskew step is about three quarters of a DQS step.

.subckt rx_deskew_unit node ctlb vdd count=1
XC node plate sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.95 m={count} $ 6.9 fF, same unit as the DQS line and the reference in rx_bias
XM plate ctlb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={count} $ 35 ps with its unit at ss, small off residue
.ends rx_deskew_unit

.subckt rx_deskew_cell trig ramp done done_b vbn vdd vss

* edge pulse, about 100 ps at ss
XMg1p edge1 trig vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ long, sets the pulse width
XMg1n edge1 trig vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg2p edge2 edge1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Mg1p
XMg2n edge2 edge1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMg3p trig_late_b edge2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches Mg1p
XMg3n trig_late_b edge2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* run latch, set by the edge pulse and cleared by done
XMs1 run_b trig stack vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ trig on top, next to the output
XMs2 stack trig_late_b vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMr1 run_b done_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ outpulls the keeper
XMi1 run run_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ precharge and switch gates, 20 um
XMi2 run run_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMk1 run_b run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMk2 run_b run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* ramp
XMpre ramp run vdd vdd sky130_fd_pr__pfet_01v8 W=16 L=0.15 nf=8 ad=2.32 as=2.9 pd=20.64 ps=25.8 $ ramp within 1 mV of vdd before the next edge at code 31
XMsw ramp run tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small drop at 0.6 mA
XMsrc tail vbn vss vss sky130_fd_pr__nfet_01v8 W=43 L=0.25 nf=43 ad=6.235 as=6.525 pd=86 ps=88 $ 21.5 rx_bias diodes, for 230 ps of reach at ff, 105 C and 1.71 V

* reader, with a small kicker that finishes the ramp once the reader turns
XMrp done ramp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-rail
XMrn done ramp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick ramp done vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak against the precharge
XMdp done_b done vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch reset and the output stage
XMdn done_b done vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates
Cw_ramp ramp vss 4f
Cw_run run vss 3f
.ends rx_deskew_cell

.subckt rx_deskew in code4 code3 code2 code1 code0 vbn vbp clk clkb vdd vss

* Thermometer decode of code4 and code3 into active-low selects, static, every side as strong as
* a single 0.84 um NMOS or 1.26 um PMOS so that a select settles on its 16 switch gates quickly
* therm1 = code4 | code3
XMt1a t1_a code4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMt1b therm1_b code3 t1_a vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMt1c therm1_b code4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMt1d therm1_b code3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* therm2 = code4
XMt2a therm2_b code4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMt2b therm2_b code4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
* therm3 = code4 & code3
XMt3a therm3_b code4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMt3b therm3_b code3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMt3c therm3_b code4 t3_a vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMt3d t3_a code3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
* binary bits
XMb2p code2_b code2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb2n code2_b code2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb1p code1_b code1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb1n code1_b code1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMb0p code0_b code0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMb0n code0_b code0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Rising edges run through the rise cell and falling edges through the fall cell behind the
* input inverter; the done_b inverter that sets the output on the rise side balances it. The
* input inverter and the rise cell's trigger are copied seven times on the DQS line as dummies.
XMinp in_b in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the done_b inverter in delay
XMinn in_b in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrise in ramp_rise done_rise done_rise_b vbn vdd vss rx_deskew_cell
Xfall in_b ramp_fall done_fall done_fall_b vbn vdd vss rx_deskew_cell

* Loads, every weight on the one ramp of each side, so a thermometer step adds eight units where
* the binary bits take seven off the same node.
Xload_rt1 ramp_rise therm1_b vdd rx_deskew_unit count=8
Xload_rt2 ramp_rise therm2_b vdd rx_deskew_unit count=8
Xload_rt3 ramp_rise therm3_b vdd rx_deskew_unit count=8
Xload_rb2 ramp_rise code2_b vdd rx_deskew_unit count=4
Xload_rb1 ramp_rise code1_b vdd rx_deskew_unit count=2
Xload_rb0 ramp_rise code0_b vdd rx_deskew_unit count=1
Xload_ft1 ramp_fall therm1_b vdd rx_deskew_unit count=8
Xload_ft2 ramp_fall therm2_b vdd rx_deskew_unit count=8
Xload_ft3 ramp_fall therm3_b vdd rx_deskew_unit count=8
Xload_fb2 ramp_fall code2_b vdd rx_deskew_unit count=4
Xload_fb1 ramp_fall code1_b vdd rx_deskew_unit count=2
Xload_fb0 ramp_fall code0_b vdd rx_deskew_unit count=1

* output latch, set by the rise side and cleared by the fall side
XMset held done_rise_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ against MCLR and the splitter, trimmed for duty cycle
XMclr held done_fall vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMclr_dummy vss done_rise vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ gives the rise reader the load of MCLR
XMh1 held_b held vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh2 held_b held vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A high held is kept only by its own capacitance for the half period, and a small bleed from
* the bias takes it low when the strobe rests, so the latch has one DC state and comes up low.
XMh4 held held_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper for the low state
XMh5 held vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed of about 0.5 uA, 40 mV in a half period

* splitter
XMsplp split held vdd vdd sky130_fd_pr__pfet_01v8 W=3.9 L=0.15 nf=1 m=2 ad=1.131 as=1.131 pd=8.38 ps=8.38 $ P/N ratio sets the duty cycle
XMspln split held vss vss sky130_fd_pr__nfet_01v8 W=3.5 L=0.15 nf=1 ad=1.015 as=1.015 pd=7.58 ps=7.58

* complementary outputs
* clk passes a transmission gate where clkb passes an inverter, so both see one stage before
* their drivers. The weak cross-coupled pair pulls the two crossings together.
XMtgn clk_pre vdd split vss sky130_fd_pr__nfet_01v8 W=2.2 L=0.15 nf=1 ad=0.638 as=0.638 pd=4.98 ps=4.98 $ sized against the clkb inverter
XMtgp clk_pre vss split vdd sky130_fd_pr__pfet_01v8 W=3.3 L=0.15 nf=1 ad=0.957 as=0.957 pd=7.18 ps=7.18
XMinvp clkb_pre split vdd vdd sky130_fd_pr__pfet_01v8 W=4.6 L=0.15 nf=1 ad=1.334 as=1.334 pd=9.78 ps=9.78 $ with MINVN, sets the clkb duty cycle against clk
XMinvn clkb_pre split vss vss sky130_fd_pr__nfet_01v8 W=1.9 L=0.15 nf=1 ad=0.551 as=0.551 pd=4.38 ps=4.38
XMhold1p clkb_pre clk_pre vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ weak, it only pulls the crossings together
XMhold1n clkb_pre clk_pre vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMhold2p clk_pre clkb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMhold2n clk_pre clkb_pre vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMclkp clk clk_pre vdd vdd sky130_fd_pr__pfet_01v8 W=3.75 L=0.15 nf=1 m=2 ad=1.0875 as=1.0875 pd=8.08 ps=8.08 $ slicer A, the divider, the demultiplexer and 25 fF
XMclkn clk clk_pre vss vss sky130_fd_pr__nfet_01v8 W=2.5 L=0.15 nf=1 m=2 ad=0.725 as=0.725 pd=5.58 ps=5.58 $ trimmed so clk falls with clkb rising
XMclkbp clkb clkb_pre vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=0.15 nf=1 m=2 ad=1.45 as=1.45 pd=10.58 ps=10.58 $ slicer B, the demultiplexer and 25 fF, trimmed so clkb rises with clk falling
XMclkbn clkb clkb_pre vss vss sky130_fd_pr__nfet_01v8 W=2.25 L=0.15 nf=1 m=2 ad=0.6525 as=0.6525 pd=5.08 ps=5.08 $ lighter load than clk

* wire estimates
Cw_vbn vbn vss 10f
Cw_in_b in_b vss 2f
Cw_held held vss 2f
Cw_therm1_b therm1_b vss 6f
Cw_therm2_b therm2_b vss 6f
Cw_therm3_b therm3_b vss 6f
Cw_code2_b code2_b vss 3f
Cw_code1_b code1_b vss 3f
Cw_code0_b code0_b vss 3f
.ends rx_deskew

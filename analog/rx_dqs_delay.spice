* rx_dqs_delay: 6-bit DQS delay line of one-shot ramp cells

* One load unit, a MIM whose far plate is switched to vdd. Every ramp idles high between
* edges, so an off plate rests at vdd and follows the ramp down without reaching ground.
* count sets m on the MIM and the switch, because ngspice does not pass an instance m down
* into the kit's MIM subcircuit.
.subckt rx_dqs_delay_unit node ctlb vdd count=1
XC node plate sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.95 m={count} $ 6.9 fF, same unit as the reference in rx_bias
XM plate ctlb vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 m={count} $ 35 ps with its unit at ss, small off residue
.ends rx_dqs_delay_unit

* One-shot ramp cell. A rising edge on trig sets the run latch, which releases the ramp into
* the current source. The reader's done pulse ends the run and precharges the ramp, so every
* edge starts from a full ramp whatever the code and however long the strobe was idle.
.subckt rx_dqs_delay_cell trig ramp done done_b vbn vdd vss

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
XMr1 run_b done_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ clears run within 100 ps of done at ss cold
XMi1 run run_b vdd vdd sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16 $ precharge and switch gates, 24 um
XMi2 run run_b vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMk1 run_b run vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper
XMk2 run_b run vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper

* ramp
XMpre ramp run vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=0.15 nf=10 ad=2.9 as=3.48 pd=25.8 ps=30.96 $ refills the ramp before the next edge at code 63, ss cold
XMsw ramp run tail vss sky130_fd_pr__nfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ small drop at 0.6 mA
XMsrc tail vbn vss vss sky130_fd_pr__nfet_01v8 W=32 L=0.25 nf=32 ad=4.64 as=4.93 pd=64 ps=66 $ 16 rx_bias diodes, short so that its gate charge moves vbn little

* reader, with a small kicker that finishes the ramp once the reader turns
XMrp done ramp vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ threshold near mid-rail
XMrn done ramp vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMkick ramp done vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ weak against the precharge
XMdp done_b done vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ latch reset and the output stage
XMdn done_b done vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58

* wire estimates
Cw_ramp ramp vss 4f
Cw_run run vss 3f
.ends rx_dqs_delay_cell

* Thermometer decode of code[5:3] into active-low segment selects. Every pull-down is as strong
* as a 0.84 um NMOS and every pull-up as a 1.26 um PMOS, whatever its stack, so each select
* settles on its 16 switch gates within a nanosecond at ss, -40 C and 1.71 V.
.subckt rx_dqs_delay_decode c5 c4 c3 seg1b seg2b seg3b seg4b seg5b seg6b seg7b vdd vss

* seg1 = c5 | c4 | c3
XMp1a n1a c5 vdd vdd sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMp1b n1b c4 n1a vdd sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMp1c seg1b c3 n1b vdd sky130_fd_pr__pfet_01v8 W=3.78 L=0.15 nf=1 ad=1.0962 as=1.0962 pd=8.14 ps=8.14
XMn1a seg1b c5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1b seg1b c4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn1c seg1b c3 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* seg2 = c5 | c4
XMp2a n2a c5 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp2b seg2b c4 n2a vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMn2a seg2b c5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn2b seg2b c4 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* seg3 = c5 | (c4 & c3)
XMp3a n3a c4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp3b n3a c3 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp3c seg3b c5 n3a vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMn3a seg3b c5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMn3b seg3b c4 n3b vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn3c n3b c3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* seg4 = c5
XMp4 seg4b c5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn4 seg4b c5 vss vss sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* seg5 = c5 & (c4 | c3)
XMp5a seg5b c5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp5b n5a c4 vdd vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMp5c seg5b c3 n5a vdd sky130_fd_pr__pfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMn5a seg5b c5 n5b vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn5b n5b c4 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn5c n5b c3 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* seg6 = c5 & c4
XMp6a seg6b c5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp6b seg6b c4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn6a seg6b c5 n6a vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMn6b n6a c4 vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94

* seg7 = c5 & c4 & c3
XMp7a seg7b c5 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp7b seg7b c4 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMp7c seg7b c3 vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 nf=1 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XMn7a seg7b c5 n7a vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMn7b n7a c4 n7b vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
XMn7c n7b c3 vss vss sky130_fd_pr__nfet_01v8 W=2.52 L=0.15 nf=1 ad=0.7308 as=0.7308 pd=5.62 ps=5.62
.ends rx_dqs_delay_decode

.subckt rx_dqs_delay in code5 code4 code3 code2 code1 code0 vbn vbp out vdd vss

* code buffers, static
XMpc5 code5b code5 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc5 code5b code5 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc5o c5 code5b vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88 $ about 23 um of decode gates
XMnc5o c5 code5b vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpc4 code4b code4 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc4 code4b code4 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc4o c4 code4b vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XMnc4o c4 code4b vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpc3 code3b code3 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc3 code3b code3 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc3o c3 code3b vdd vdd sky130_fd_pr__pfet_01v8 W=3.36 L=0.15 nf=2 ad=0.4872 as=0.9744 pd=3.94 ps=7.88
XMnc3o c3 code3b vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMpc2 code2b code2 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc2 code2b code2 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc1 code1b code1 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc1 code1b code1 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMpc0 code0b code0 vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMnc0 code0b code0 vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

Xdecode c5 c4 c3 seg1b seg2b seg3b seg4b seg5b seg6b seg7b vdd vss rx_dqs_delay_decode

* Rising strobe edges run through rise1 and rise2, falling edges through fall1 and fall2 behind
* the input inverter. The done_b inverter that sets the output on the rise side balances it.
XMinp in_b in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ matches the done_b inverter in delay
XMinn in_b in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
Xrise1 in ramp_rise1 done_rise1 done_rise1_b vbn vdd vss rx_dqs_delay_cell
Xrise2 done_rise1 ramp_rise2 done_rise2 done_rise2_b vbn vdd vss rx_dqs_delay_cell
Xfall1 in_b ramp_fall1 done_fall1 done_fall1_b vbn vdd vss rx_dqs_delay_cell
Xfall2 done_fall1 ramp_fall2 done_fall2 done_fall2_b vbn vdd vss rx_dqs_delay_cell

* The second cells' readers get the load of a following cell's trigger, so all four readers
* answer a slow ramp alike and every unit weighs the same.
XMdr_t vss done_rise2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as MS1
XMdr_p dummy_rise done_rise2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MG1P
XMdr_n dummy_rise done_rise2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as MG1N
XMdf_t vss done_fall2 vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ as MS1
XMdf_p dummy_fall done_fall2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ as MG1P
XMdf_n dummy_fall done_fall2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ as MG1N

* Loads. The first cell of each side takes the odd segments and the second the even ones and
* the binary bits, so a thermometer step adds eight units on one ramp and removes seven on the
* other, and every ramp sees the same current.
Xload_r1s1 ramp_rise1 seg1b vdd rx_dqs_delay_unit count=8
Xload_r1s3 ramp_rise1 seg3b vdd rx_dqs_delay_unit count=8
Xload_r1s5 ramp_rise1 seg5b vdd rx_dqs_delay_unit count=8
Xload_r1s7 ramp_rise1 seg7b vdd rx_dqs_delay_unit count=8
Xload_r2s2 ramp_rise2 seg2b vdd rx_dqs_delay_unit count=8
Xload_r2s4 ramp_rise2 seg4b vdd rx_dqs_delay_unit count=8
Xload_r2s6 ramp_rise2 seg6b vdd rx_dqs_delay_unit count=8
Xload_r2b2 ramp_rise2 code2b vdd rx_dqs_delay_unit count=4
Xload_r2b1 ramp_rise2 code1b vdd rx_dqs_delay_unit count=2
Xload_r2b0 ramp_rise2 code0b vdd rx_dqs_delay_unit count=1
Xload_f1s1 ramp_fall1 seg1b vdd rx_dqs_delay_unit count=8
Xload_f1s3 ramp_fall1 seg3b vdd rx_dqs_delay_unit count=8
Xload_f1s5 ramp_fall1 seg5b vdd rx_dqs_delay_unit count=8
Xload_f1s7 ramp_fall1 seg7b vdd rx_dqs_delay_unit count=8
Xload_f2s2 ramp_fall2 seg2b vdd rx_dqs_delay_unit count=8
Xload_f2s4 ramp_fall2 seg4b vdd rx_dqs_delay_unit count=8
Xload_f2s6 ramp_fall2 seg6b vdd rx_dqs_delay_unit count=8
Xload_f2b2 ramp_fall2 code2b vdd rx_dqs_delay_unit count=4
Xload_f2b1 ramp_fall2 code1b vdd rx_dqs_delay_unit count=2
Xload_f2b0 ramp_fall2 code0b vdd rx_dqs_delay_unit count=1

* output latch, set by the rise side and cleared by the fall side
XMset held done_rise2_b vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMclr held done_fall2 vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 $ trimmed with MSET for equal rise and fall delay
XMh1 held_b held vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMh2 held_b held vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* A high held is kept only by its own capacitance for the half period, and a small bleed from
* the bias takes it low when the strobe rests, so the latch has one DC state and comes up low.
XMh4 held held_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=1 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak keeper for the low state
XMh5 held vbn vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=4 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ bleed of about 0.5 uA, 40 mV in a half period

* output buffer
XMb1p out_b held vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMb1n out_b held vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMb2p out out_b vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=15.48 ps=23.22 $ eight deskew inputs and 60 fF of wire
XMb2n out out_b vss vss sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* wire estimates
Cw_vbn vbn vss 20f
Cw_in_b in_b vss 2f
Cw_held held vss 2f
Cw_seg1b seg1b vss 10f
Cw_seg2b seg2b vss 10f
Cw_seg3b seg3b vss 10f
Cw_seg4b seg4b vss 10f
Cw_seg5b seg5b vss 10f
Cw_seg6b seg6b vss 10f
Cw_seg7b seg7b vss 10f
Cw_code2b code2b vss 6f
Cw_code1b code1b vss 6f
Cw_code0b code0b vss 6f
.ends rx_dqs_delay

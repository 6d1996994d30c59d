* rx_bias: constant-gm CTLE bias and switched-capacitor delay-cell reference

.subckt rx_bias en ref_clk vbp_ctle vbn_dly vbp_dly vdd vss

* enable inverter
XMI1 enb en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small inverter, drives only gates
XMI2 enb en vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 $ small inverter, drives only gates

* constant-gm core
XMP1 core_gate core_gate vdd vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.2 nf=1 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ a hundredth of a CTLE input device
XMP2 core_mirror core_gate core_source vdd sky130_fd_pr__pfet_01v8 W=1.4 L=0.2 nf=1 m=4 ad=0.406 as=0.406 pd=3.38 ps=3.38 $ K = 4
XMN1 core_gate core_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for mirror accuracy
XMN2 core_mirror core_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MN1
XRB vdd core_source vss sky130_fd_pr__res_high_po w=0.35 l=9.5 $ 10.4k, about 10 uA a branch

* tail reference
XMN5 vbp_ctle core_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 m=2 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of MN2, core current into MP5
XMP5 vbp_ctle vbp_ctle vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.5 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ unit of the CTLE tails
XCP vbp_ctle vdd sky130_fd_pr__cap_mim_m3_1 W=32 L=32 $ holds vbp_ctle against tail Cgd kick

* start-up
XMS1 startup enb vdd vdd sky130_fd_pr__pfet_01v8 W=0.42 L=8 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 $ weak pull-up
XMS2 startup core_mirror vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ easily outpulls MS1 once core_mirror is up
XMS3 core_gate startup core_mirror vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ kicks core_gate down until core_mirror rises

* shutdown
XMD1 core_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD8 vbp_ctle en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD2 core_mirror enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD3 startup enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD4 amp_out en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD9 follower_gate en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ turns the follower off
XMD5 vbn_raw enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD10 vbn_dly enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD6 vbp_dly en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD7 divider_top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ at the top, so divider drops to 0 and the amplifier draws nothing when off

* two-thirds divider from three equal units
XRD1 divider_top divider vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200k units, 6 uA in all
XRD2 divider_top divider vss sky130_fd_pr__res_high_po w=0.35 l=200 $ parallel with RD1
XRD3 divider vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ one unit below two in parallel

* ref_clk buffer and non-overlapping phases, both held off while disabled
XMK1 clock_b ref_clk vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ small load on the logic's clock
XMK2 clock_b ref_clk vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK3 clock clock_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMK4 clock clock_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* phase1 = nor(clock_b, phase2_late, enb)
XMK5 p1_a clock_b vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ three-high stack, wider
XMK6 p1_b phase2_late p1_a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK7 phase1 enb p1_b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK8 phase1 clock_b vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK9 phase1 phase2_late vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK10 phase1 enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* phase2 = nor(clock, phase1_late, enb)
XMK11 p2_a clock vdd vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 $ matches MK5
XMK12 p2_b phase1_late p2_a vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK13 phase2 enb p2_b vdd sky130_fd_pr__pfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMK14 phase2 clock vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK15 phase2 phase1_late vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK16 phase2 enb vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
* active-low switch drives, and their copies one stage later close the non-overlap loop
XMK17 phase1_b phase1 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ two switch gates
XMK18 phase1_b phase1 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK19 phase1_late phase1_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK20 phase1_late phase1_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMK21 phase2_b phase2 vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ matches MK17
XMK22 phase2_b phase2 vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK23 phase2_late phase2_b vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMK24 phase2_late phase2_b vss vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Switched-capacitor resistor between vdd and ref_top. Each bank is 48 of the delay lines'
* own MIM units and moves C (vdd - ref_top) once a period, so the two give 40 uA at 100 MHz.
XCA bank_a vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.95 m=48 $ the delay lines' unit, so the unit spread cancels
XCB bank_b vss sky130_fd_pr__cap_mim_m3_1 W=1.5 L=1.95 m=48 $ matches CA
XSA1 bank_a phase1_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ settles 330 fF well inside 5 ns at ss
XSA2 ref_top phase2_b bank_a vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches SA1
XSB1 bank_b phase2_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches SA1
XSB2 ref_top phase1_b bank_b vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ matches SA1
XCT ref_top vss sky130_fd_pr__cap_mim_m3_1 W=54 L=54 $ 6 pF, 33 mV steps from each 200 fC packet

* ref_top drains into the reference diode through a PMOS follower, so the current follows the
* packets at once. The amplifier only trims the follower gate to hold ref_top at 2/3 vdd.
XMF vbn_raw follower_gate ref_top ref_top sky130_fd_pr__pfet_01v8_lvt W=10 L=0.5 nf=2 ad=1.45 as=2.9 pd=11.16 ps=22.32 $ low Vt, well on its source, so the gate sits near 0.6 V
XMN3 vbn_raw vbn_raw vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=2 ad=0.29 as=0.58 pd=3.16 ps=6.32 $ the delay cells' source unit, 40 uA
XCR vbn_raw vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, with the diode a pole near 40 MHz

* amplifier trimming the follower gate
XMA1 amp_mirror divider amp_tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low offset at 1.5 uA
XMA2 amp_out ref_top amp_tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MA1
XMA3 amp_tail core_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MN2, 3 uA
XMA4 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MA5
XMA5 amp_out amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt leaves room for amp_out near 1.4 V
XCC amp_out vss sky130_fd_pr__cap_mim_m3_1 W=22 L=22 $ 1 pF, loop crossing near 4 MHz, 5 V/us of slew

* level shift from the amplifier down to the follower gate
XML vdd amp_out follower_gate vss sky130_fd_pr__nfet_01v8 W=1 L=1 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ drops about 0.65 V
XMLS follower_gate core_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of MA3, 3 uA

* ripple filter to the cells
XRF vbn_raw vbn_dly vss sky130_fd_pr__res_high_po w=0.35 l=5.5 $ 5k, with CD and the cell gates a pole near 9 MHz
XCD vbn_dly vss sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 3 pF, also holds vbn_dly against the cells' gate-charge kick

* PMOS reference on the port vbp_dly, which the one-shot lines do not use
XMN4 vbp_dly vbn_dly vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.25 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ half of MN3, 20 uA
XMP4 vbp_dly vbp_dly vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ diode, fixed size
XCPD vbp_dly vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ holds vbp_dly

* wire estimates
CWX ref_top vss 5f
CWD divider vss 5f
CWK1 phase1_b vss 3f
CWK2 phase2_b vss 3f

.ends rx_bias

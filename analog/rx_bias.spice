* rx_bias: constant-gm CTLE bias and vdd/R delay-cell reference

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
XMD4 pass_gate enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD5 vbn_dly enb vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD6 vbp_dly en vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 $ minimum, static pull
XMD7 divider_top enb vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16 $ at the top, so divider drops to 0 and the amplifier draws nothing when off

* two-thirds divider from three equal units
XRD1 divider_top divider vss sky130_fd_pr__res_high_po w=0.35 l=200 $ 200k units, 6 uA in all
XRD2 divider_top divider vss sky130_fd_pr__res_high_po w=0.35 l=200 $ parallel with RD1
XRD3 divider vss vss sky130_fd_pr__res_high_po w=0.35 l=200 $ one unit below two in parallel

* regulator holding ref_top at 2/3 vdd
XMA1 amp_mirror ref_top amp_tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ long for low offset at 1.5 uA
XMA2 pass_gate divider amp_tail vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MA1
XMA3 amp_tail core_mirror vss vss sky130_fd_pr__nfet_01v8 W=2 L=2 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ half of MN2, 3 uA
XMA4 amp_mirror amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ matches MA5
XMA5 pass_gate amp_mirror vdd vdd sky130_fd_pr__pfet_01v8_lvt W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ low Vt leaves room for pass_gate near 1.5 V
XCC pass_gate vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ dominant pole of the loop

* delay reference, I_dly = vdd/(3 RI)
XRI vdd ref_top vss sky130_fd_pr__res_high_po w=0.35 l=29.1 $ 30k, 20 uA at tt
XMX ref_top pass_gate vbn_dly vss sky130_fd_pr__nfet_01v8_lvt W=20 L=0.15 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74 $ low Vt and wide, so pass_gate stays inside the amplifier range
XMN3 vbn_dly vbn_dly vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ delay-cell reference, fixed size
XMN4 vbp_dly vbn_dly vss vss sky130_fd_pr__nfet_01v8 W=2 L=1 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 $ copy of MN3 feeding MP4
XMP4 vbp_dly vbp_dly vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58 $ delay-cell reference, fixed size
XCN vbn_dly vss sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ delay cells kick both gates
XCPD vbp_dly vdd sky130_fd_pr__cap_mim_m3_1 W=20 L=20 $ same as CN

* wire estimates
CWX ref_top vss 5f
CWD divider vss 5f

.ends rx_bias

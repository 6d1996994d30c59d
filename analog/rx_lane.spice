* rx_lane: one DQ bit slice with the byte's whole strobe path
.subckt rx_lane dq dqs_t dqs_c term_en4 term_en3 term_en2 term_en1 term_en0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ dqs_code5 dqs_code4 dqs_code3 dqs_code2 dqs_code1 dqs_code0
+ deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0
+ gate_arm strobe_clr bias_en ref_clk q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd vss
+ params: bias_ref_top=1.1891 bias_amp_out=1.3736 bias_vbn_raw=0.89391 bias_vbn_dly=0.89281
+ bias_bank_a={bias_ref_top+0.007} bias_bank_b={vdd}

* bias and reference, shared by the byte
* The operating point sees the delay reference's switched capacitor as open and would start the
* lines dead, so the slow nodes start from a settling run at the deck's corner (the defaults are
* the settled values at tt) and need 150 ns of ref_clk before the first strobe edge. The run is
* sampled with ref_clk low, when bank_a passes its charge to ref_top from a few millivolts above
* it and bank_b sits at vdd, and the banks start there too. Left to the operating point, the
* lost charge would slow the lines by about 0.05%.
Xbias bias_en ref_clk vbp_ctle vbn_dly vbp_dly vdd vss rx_bias
.ic v(xbias.ref_top)={bias_ref_top} v(xbias.amp_out)={bias_amp_out} v(xbias.vbn_raw)={bias_vbn_raw} v(vbn_dly)={bias_vbn_dly}
.ic v(xbias.bank_a)={bias_bank_a} v(xbias.bank_b)={bias_bank_b}
Xvref vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0 vref vdd vss rx_vref

* pad terminations
Xterm_dq dq term_en4 term_en3 term_en2 term_en1 term_en0 vdd vss rx_term
Xterm_t dqs_t term_en4 term_en3 term_en2 term_en1 term_en0 vdd vss rx_term
Xterm_c dqs_c term_en4 term_en3 term_en2 term_en1 term_en0 vdd vss rx_term

* The byte's other seven DQ fronts load vref, each through its own filter. They are lumped here as one
* filter of seven in parallel, and each CTLE input as a gate of about the 140 fF that it shows at
* 800 MHz, held in inversion.
XRvref_load vref vref_load vss sky130_fd_pr__res_high_po w=0.35 l=5 m=7 $ seven copies of RF in rx_dq_front
XCvref_load vref_load vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=28 $ seven copies of CF
XMvref_load vdd vref_load vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 m=7

* data path
Xfront dq vref clk clkb vbp_ctle d_even d_odd vdd vss rx_dq_front

* DQS amplifier, loaded like the DQ CTLE: the squarer plus an idle slicer pair
* A clocked slicer's input shows 16 fF in reset and 48 fF while evaluating, so one idle slicer is held in
* each state to match the average of the two clocked ones.
Xdqs_amp dqs_t dqs_c amp_p amp_n vbp_ctle vdd vss rx_ctle
Xsquarer amp_p amp_n strobe strobe_b vdd vss rx_dqs_squarer
Xload_slicer_a amp_p amp_n vss load_qa load_qa_b vdd vss rx_slicer
Xload_slicer_b amp_p amp_n vdd load_qb load_qb_b vdd vss rx_slicer

* gate and delay lines
Xgate strobe gate_arm strobe_clr strobe_gated gate_open vdd vss rx_dqs_gate
Xdelay strobe_gated dqs_code5 dqs_code4 dqs_code3 dqs_code2 dqs_code1 dqs_code0 vbn_dly vbp_dly
+ strobe_delayed vdd vss rx_dqs_delay
* The byte's other seven deskew lines load the DQS line with copies of their inputs (the rise
* cell's trigger gates and the input inverter), and the bias with the gates of their sources.
XMdeskew_trigger vss strobe_delayed vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58 m=7
XMdeskew_edge_p deskew_edge strobe_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58 m=7
XMdeskew_edge_n deskew_edge strobe_delayed vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58 m=7
XMdeskew_input_p deskew_input strobe_delayed vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58 m=7
XMdeskew_input_n deskew_input strobe_delayed vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58 m=7
XMdeskew_sources vss vbn_dly vss vss sky130_fd_pr__nfet_01v8 W=43 L=0.25 nf=43 m=14 ad=6.235 as=6.525 pd=86 ps=88
Cw_deskew_load deskew_input vss 6f
Xdeskew strobe_delayed deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0 vbn_dly vbp_dly
+ clk clkb vdd vss rx_deskew
* The one-shot cells' loops have a balanced point that the operating point lands on, and leaving
* it fires a cell and sets an output latch before any strobe edge. The run latches and output
* latches therefore start idle; in silicon the bleed on each output latch clears such a state
* while the bias settles.
.ic v(xdelay.xrise1.run_b)={vdd} v(xdelay.xrise2.run_b)={vdd} v(xdelay.xfall1.run_b)={vdd}
+ v(xdelay.xfall2.run_b)={vdd} v(xdeskew.xrise.run_b)={vdd} v(xdeskew.xfall.run_b)={vdd}
+ v(xdelay.held)=0 v(xdeskew.held)=0

* divider and demultiplexer
* The divider is reset by the clear pulse in the idle gap, never by the gate closing: with long codes at ss
* up to 2 ns of strobe edges are still in the lines when the gate closes, and the postamble's write edge
* is among them.
Xdivider clk vdd strobe_clr div2 div2b div4 div4b vdd vss rx_clkdiv
Xdemux d_even d_odd clk clkb div2 div2b div4 div4b q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd vss rx_demux

* wire estimates
Cw_vref vref vss 40f
Cw_amp_p amp_p vss 12f
Cw_amp_n amp_n vss 12f
Cw_strobe strobe vss 8f
Cw_gated strobe_gated vss 8f
Cw_delayed strobe_delayed vss 60f
Cw_clk clk vss 25f
Cw_clkb clkb vss 25f
.ends rx_lane

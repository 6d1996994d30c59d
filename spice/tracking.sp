* tracking: DQ CTLE and DQS amplifier delays, each from its own pad crossing to its output crossing
.include ../analog/rx_dq_front.spice
.include ../dram/dram_driver.spice
.include ../dram/dram_channel.spice

* supplies
Vdd vdd 0 {vdd}
Vdd_dram vdd_dram 0 {vdd}
Vddq vddq 0 {vddq}

* PRBS7 (x^7 + x^6 + 1) at 1.6 Gb/s from the DRAM's core, seeded with all ones
Vbit bit_clock 0 pulse(0 1 1n 10p 10p 302.5p 625p)
Vseed seed 0 pwl(0 1 0.5n 1 0.51n 0)
Abridge [bit_clock seed] [clock preset] to_logic
Astage1 feedback clock preset null lfsr1 lfsr1_b stage
Astage2 lfsr1 clock preset null lfsr2 lfsr2_b stage
Astage3 lfsr2 clock preset null lfsr3 lfsr3_b stage
Astage4 lfsr3 clock preset null lfsr4 lfsr4_b stage
Astage5 lfsr4 clock preset null lfsr5 lfsr5_b stage
Astage6 lfsr5 clock preset null lfsr6 lfsr6_b stage
Astage7 lfsr6 clock preset null lfsr7 lfsr7_b stage
Atap [lfsr6 lfsr7] feedback tap
Aout [lfsr7] [dq_src] to_volts
.model to_logic adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model stage d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model tap d_xor(rise_delay=1p fall_delay=1p)
.model to_volts dac_bridge(out_low=0 out_high={vdd} t_rise=50p t_fall=50p)

* strobe clock at 800 MHz
Vdqs_t dqs_t_src 0 pulse(0 {vdd} 2.26n 50p 50p 575p 1.25n)
Vdqs_c dqs_c_src 0 pulse({vdd} 0 2.26n 50p 50p 575p 1.25n)

* far end: three drivers at one code and three plain lines of the same model
Vcode_hi code_hi 0 {vdd}
Vcode_lo code_lo 0 0
Rdq dq_src dq_data 100
Rdqs_t dqs_t_src dqs_t_data 100
Rdqs_c dqs_c_src dqs_c_data 100
Xdriver_dq dq_data dq_tx code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ vddq vdd_dram 0 dram_driver
Xdriver_t dqs_t_data dqs_t_tx code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ vddq vdd_dram 0 dram_driver
Xdriver_c dqs_c_data dqs_c_tx code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ vddq vdd_dram 0 dram_driver
Xchannel_dq dq_tx dq dram_channel_line
Xchannel_t dqs_t_tx dqs_t dram_channel_line
Xchannel_c dqs_c_tx dqs_c dram_channel_line

* pads
Vterm term_en 0 {vdd}
Xterm_dq dq term_en term_en term_en term_en term_en vdd 0 rx_term
Xterm_t dqs_t term_en term_en term_en term_en term_en vdd 0 rx_term
Xterm_c dqs_c term_en term_en term_en term_en term_en vdd 0 rx_term

* bias
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vbias bias_en 0 {vdd}
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias bias_en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias

* VREF at the tap nearest the DQ mid-level, found below from the operating point, where the seeded
* LFSR holds DQ high. The ladder and mux are replaced by the tap voltage behind their output
* resistance (the ladder's Thevenin resistance at the tap and two 250 ohm switches) and rx_vref's
* own decap. The DQ CTLE sees VREF only through its own RC filter, and the mux and its decoders
* were 212 of the deck's 556 transistors.
.param vref_code=24
.param vref_place={(31.5+vref_code)/630}
Vvref vref_tap 0 {vdd*(1/20+vref_code/630)}
Rvref vref_tap vref {630*65*vref_place*(1-vref_place)+500}
XCvref vref 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=2
Cw_vref vref 0 40f

* the byte's other seven filtered CTLE inputs, lumped as in the lane
XRvref_load vref vref_load 0 sky130_fd_pr__res_high_po w=0.35 l=5 m=7
XCvref_load vref_load 0 sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=28
XMvref_load vdd vref_load vdd vdd sky130_fd_pr__pfet_01v8 W=60 L=0.2 nf=12 ad=8.7 as=10.15 pd=63.48 ps=74.06 m=7

* The slicers on both amplifiers sit in the same states, one in reset and one evaluating, so that
* both CTLEs carry the same load.
Vclock_low clock_low 0 0
Xfront dq vref clock_low vdd vbp_ctle d_even d_odd vdd 0 rx_dq_front

* DQS amplifier, loaded as in the lane
Xdqs_amp dqs_t dqs_c amp_p amp_n vbp_ctle vdd 0 rx_ctle
Xsquarer amp_p amp_n strobe strobe_b vdd 0 rx_dqs_squarer
Xload_slicer_a amp_p amp_n clock_low load_qa load_qa_b vdd 0 rx_slicer
Xload_slicer_b amp_p amp_n vdd load_qb load_qb_b vdd 0 rx_slicer
Cw_amp_p amp_p 0 12f
Cw_amp_n amp_n 0 12f
Cw_strobe strobe 0 8f

.control
op
let supply = v(vdd)
let tap = floor((v(dq) / 2 - supply / 20) / (supply / 630) + 0.5)
alterparam vref_code = $&tap
echo vref_code = $&tap
reset

save dq xfront.vref_filtered dqs_t dqs_c xfront.outp xfront.outn amp_p amp_n
tran 2p 83n 0 10p
rusage trantime tranpoints
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tracking.txt v(dq) v(xfront.vref_filtered) v(dqs_t) v(dqs_c) v(xfront.outp) v(xfront.outn) v(amp_p) v(amp_n)
.endc
.end

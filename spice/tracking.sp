* tracking: DQS amplifier delay less DQ CTLE delay, PRBS7 on DQ and the strobe clock on DQS
.include ../analog/rx_dq_front.spice
.include ../analog/rx_lane.spice
.include ../dram/dram_driver.spice
.include ../dram/dram_channel.spice

* supplies
Vdd vdd 0 {vdd}
Vvdd_ref vdd_ref 0 {vdd}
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

* strobe clock at 800 MHz, edges on the bit boundaries
Vdqs_t dqs_t_src 0 pulse(0 {vdd} 2.26n 50p 50p 575p 1.25n)
Vdqs_c dqs_c_src 0 pulse({vdd} 0 2.26n 50p 50p 575p 1.25n)

* far end, drivers at one code for both paths (calibration moves them alike)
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
Xchannel_dq dq_tx near1_tx near2_tx dq_pad near1_pad near2_pad dram_channel_dq
Xchannel_t dqs_t_tx dqs_t_pad dram_channel_line
Xchannel_c dqs_c_tx dqs_c_pad dram_channel_line
Rnear1_src near1_tx 0 40
Rnear2_src near2_tx 0 40
Rnear1_term near1_pad 0 40
Rnear2_term near2_pad 0 40

* logic: clear, then arm
Vclr clr_src 0 pwl(0 0 0.2n 0 0.3n {vdd} 0.8n {vdd} 0.9n 0)
Varm arm_src 0 pwl(0 0 1.2n 0 1.3n {vdd})
Rclr clr_src strobe_clr 200
Rarm arm_src gate_arm 200

* receiver: VREF at the tap nearest the DQ mid-level (found below from the operating point, where the
* seeded LFSR holds DQ high), and the strobe lines at mid codes
.param vref_code=24
Vterm term_en 0 {vdd}
Vbias bias_en 0 {vdd}
Vcode_mid code_mid 0 {vdd}
Vcode_zero code_zero 0 0
Vvref5 vref5 0 {vdd*(floor(vref_code/32)-2*floor(vref_code/64))}
Vvref4 vref4 0 {vdd*(floor(vref_code/16)-2*floor(vref_code/32))}
Vvref3 vref3 0 {vdd*(floor(vref_code/8)-2*floor(vref_code/16))}
Vvref2 vref2 0 {vdd*(floor(vref_code/4)-2*floor(vref_code/8))}
Vvref1 vref1 0 {vdd*(floor(vref_code/2)-2*floor(vref_code/4))}
Vvref0 vref0 0 {vdd*(vref_code-2*floor(vref_code/2))}
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xlane dq_pad dqs_t_pad dqs_c_pad term_en term_en term_en term_en term_en
+ vref5 vref4 vref3 vref2 vref1 vref0
+ code_mid code_zero code_zero code_zero code_zero code_zero
+ code_mid code_zero code_zero code_zero code_zero
+ gate_arm strobe_clr bias_en ref_clk q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd 0 rx_lane
Cwclk wclk 0 20f
Cq q0 0 10f

.control
op
let supply = v(vdd_ref)
let tap = floor((v(dq_pad) / 2 - supply / 20) / (supply / 630) + 0.5)
alterparam vref_code = $&tap
echo vref_code = $&tap
reset

save dq_data dqs_t_data xlane.xfront.outp xlane.xfront.outn xlane.amp_p xlane.amp_n
tran 2p 83n 0 10p
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata tracking.txt v(dq_data) v(dqs_t_data) v(xlane.xfront.outp) v(xlane.xfront.outn) v(xlane.amp_p) v(xlane.amp_n)
.endc
.end

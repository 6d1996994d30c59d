* damrx lane testbench body: far end, channels, neighbours and the receiver lane

* supplies
Vdd_rx vdd_rx 0 {vdd}
Vdd_dram vdd_dram 0 {vdd}
Vddq vddq 0 {vddq}

* DRAM-side drivers, one calibration code for all three
Xdriver_dq dq_data dq_tx code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0
+ vddq vdd_dram 0 dram_driver
Xdriver_t dqs_t_data dqs_t_tx code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0
+ vddq vdd_dram 0 dram_driver
Xdriver_c dqs_c_data dqs_c_tx code_pu4 code_pu3 code_pu2 code_pu1 code_pu0 code_pd4 code_pd3 code_pd2 code_pd1 code_pd0
+ vddq vdd_dram 0 dram_driver

* data input of each driver from the DRAM's core logic
Rdq_data dq_src dq_data 100
Rdqs_t_data dqs_t_src dqs_t_data 100
Rdqs_c_data dqs_c_src dqs_c_data 100

* channels
Xchannel_dq dq_tx near1_tx near2_tx dq_pad near1_pad near2_pad dram_channel_dq
Xchannel_t dqs_t_tx dqs_t_pad dram_channel_line
Xchannel_c dqs_c_tx dqs_c_pad dram_channel_line

* neighbours: 40 ohm sources at the DRAM, 40 ohm terminations at the controller
Rnear1_src near1_src near1_tx 40
Rnear2_src near2_src near2_tx 40
Rnear1_term near1_pad 0 40
Rnear2_term near2_pad 0 40

* logic outputs: 200 ohm source impedance
Rarm arm_src gate_arm 200
Rclr clr_src strobe_clr 200

* receiver
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xlane dq_pad dqs_t_pad dqs_c_pad term_en4 term_en3 term_en2 term_en1 term_en0
+ vref_code5 vref_code4 vref_code3 vref_code2 vref_code1 vref_code0
+ dqs_code5 dqs_code4 dqs_code3 dqs_code2 dqs_code1 dqs_code0
+ deskew_code4 deskew_code3 deskew_code2 deskew_code1 deskew_code0
+ gate_arm strobe_clr bias_en ref_clk q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd_rx 0 rx_lane

* FIFO inputs in the logic
Cq7 q7 0 10f
Cq6 q6 0 10f
Cq5 q5 0 10f
Cq4 q4 0 10f
Cq3 q3 0 10f
Cq2 q2 0 10f
Cq1 q1 0 10f
Cq0 q0 0 10f
Cwclk wclk 0 20f

* ctle_ac: CTLE boost, gain and supply current with its real bias and loads

* supplies, split so the CTLE current reads on its own
Vdd vdd 0 {vdd}
Vdd_bias vdd_bias 0 {vdd}

* bias
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias vdd_bias ref_clk vbp_ctle vbn_dly vbp_dly vdd_bias 0 rx_bias

* DQ through the Thevenin of a 40 ohm line into the 40 ohm termination
Vdq dq_src 0 dc 0.18 ac 1
Rdq dq_src dq 20

* VREF from the ladder, 5k source resistance and its decap
Vvref vref_src 0 0.18
Rvref vref_src vref 5k
Cvref vref 0 100p

Xctle dq vref outp outn vbp_ctle vdd 0 rx_ctle

* Two slicers and a squarer, as in rx_dq_front. A slicer input shows 16 fF in reset and 48 fF while
* evaluating, so for the ac operating point one clock is held low and one high.
Vdd_load vdd_load 0 {vdd}
Vclock_low clock_low 0 0
Xslicer_a outp outn clock_low qa qa_b vdd_load 0 rx_slicer
Xslicer_b outp outn vdd_load qb qb_b vdd_load 0 rx_slicer
Xsquarer outp outn strobe strobe_b vdd_load 0 rx_dqs_squarer
Cwire_p outp 0 12f
Cwire_n outn 0 12f

.control
op
let idd_ma = -i(vdd) * 1e3
let bias_ua = -i(vdd_bias) * 1e6
let vcm_out_v = (v(outp) + v(outn)) / 2
let vbp_ctle_v = v(vbp_ctle)
let vbn_dly_v = v(vbn_dly)
let vbp_dly_v = v(vbp_dly)
print idd_ma bias_ua vcm_out_v vbp_ctle_v vbn_dly_v vbp_dly_v

ac dec 100 1e6 20e9
let gain = db(v(outp) - v(outn))
meas ac dc_gain_db find gain at=1e6
meas ac gain_400_db find gain at=400e6
meas ac gain_800_db find gain at=800e6
meas ac peak_db max gain
let boost_db = gain_800_db - dc_gain_db
let margin_db = boost_db - 7
print boost_db margin_db

* zero and pole read where the gain is 3 dB off the DC level and off the peak
let zero_level = dc_gain_db + 3
let pole_level = peak_db - 3
meas ac zero_hz when gain=zero_level cross=1
meas ac pole_hz when gain=pole_level fall=last
let zero_mhz = zero_hz / 1e6
let pole_ghz = pole_hz / 1e9
print zero_mhz pole_ghz

* input capacitance of inp at 1 GHz, through the 20 ohm source
let cin = -imag(i(vdq)) / (2 * pi * frequency) * 1e15
meas ac cin_ff find cin at=1e9
.endc

.end

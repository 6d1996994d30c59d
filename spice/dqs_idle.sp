* dqs_idle: idle margin of the DQS amplifier and squarer with the strobe undriven

* supplies and enables
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vterm_en term_en 0 {vdd}

* bias and pad terminations, all five legs on
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias bias_en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias
Xterm_t dqs_t term_en term_en term_en term_en term_en vdd 0 rx_term
Xterm_c dqs_c term_en term_en term_en term_en term_en vdd 0 rx_term
Cpad_t dqs_t 0 200f
Cpad_c dqs_c 0 200f

* probes of 40 ohm like a driver leg, so the terminations hold both pads at 0 V at rest.
* DQS_t rises to about 140 mV over 300 ns and comes back, then DQS_c does the same, so a part
* that idles high still shows where it falls. The ramps are slow against every time constant
* in the path.
Vprobe_t probe_t 0 pwl(0 0 20n 0 320n 0.3 340n 0.3 640n 0)
Rprobe_t probe_t dqs_t 40
Vprobe_c probe_c 0 pwl(0 0 660n 0 960n 0.3 980n 0.3 1280n 0)
Rprobe_c probe_c dqs_c 40

* DQS amplifier and its load in the lane, with the dummy slicer pair clocked low
Xamp dqs_t dqs_c amp_p amp_n vbp_ctle vdd 0 rx_ctle
Xload_slicer_a amp_p amp_n 0 load_qa load_qa_b vdd 0 rx_slicer
Xload_slicer_b amp_p amp_n 0 load_qb load_qb_b vdd 0 rx_slicer
Cw_amp_p amp_p 0 12f
Cw_amp_n amp_n 0 12f

* squarer into the preamble gate, held closed
Xsquarer amp_p amp_n strobe strobe_b vdd 0 rx_dqs_squarer
Cw_strobe strobe 0 8f
Xgate strobe 0 vdd strobe_gated gate_open vdd 0 rx_dqs_gate

.control
tran 0.1n 1300n 0 0.1n
let pad = v(dqs_t) - v(dqs_c)
meas tran supply find v(vdd) at=15n
let half = supply/2

* output level at idle
meas tran idle_out_v find v(strobe) at=15n

* trip up from idle, then back down. A part that is already high at idle has no margin.
if idle_out_v > half
  let margin_mv = 0
  meas tran trip_down when v(strobe)=$&half fall=1
else
  meas tran trip_up when v(strobe)=$&half rise=1
  meas tran pad_up find pad at=trip_up
  let margin_mv = pad_up*1000
  meas tran trip_down when v(strobe)=$&half fall=1 td=trip_up
end
meas tran pad_down find pad at=trip_down
let trip_down_mv = pad_down*1000
echo "idle_out_v = $&idle_out_v"
echo "margin_mv = $&margin_mv"
echo "trip_down_mv = $&trip_down_mv"
.endc

.end

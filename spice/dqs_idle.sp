* dqs_idle: idle margin, duty-cycle error and delay of the DQS amplifier and squarer
.include ../dram/dram_channel.spice

.param tck=1250p

* Only the nominal runs carry the duty-cycle rows, so a mismatch sample stops after the ramps.
.csparam mismatch = {MC_MM_SWITCH}

* supplies and enables
Vdd vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
Vterm_en term_en 0 {vdd}

* bias, with ref_clk held low: the amplifier takes only the constant-gm CTLE bias, and a running clock
* would cost about a fifth of the run's time points in the delay reference
Vref_clk ref_clk_src 0 0
Rref_clk ref_clk_src ref_clk 200
Xbias bias_en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias

* DRAM legs of 40 ohm from VDDQ through the strobe channels, into the pad terminations. Both legs rest
* at 0 V, the undriven strobe. DQS_t first ramps to about 140 mV at the pad and back, at 3.5 mV/ns,
* which is slow against the amplifier and squarer. Then both legs run an 800 MHz strobe, after half a
* tCK driven low.
.param clock_start=100n
Vramp_t drive_t clock_t pwl(0 0 5n 0 45n 0.3 50n 0.3 90n 0)
Vclock_t clock_t 0 pulse(0 {vddq} {clock_start} 50p 50p {tck/2-50p} {tck} 9)
Vclock_c drive_c 0 pulse(0 {vddq} {clock_start-tck/2} 50p 50p {tck/2-50p} {tck} 10)
Rdrive_t drive_t line_t 40
Rdrive_c drive_c line_c 40
Xline_t line_t dqs_t dram_channel_line
Xline_c line_c dqs_c dram_channel_line
Xterm_t dqs_t term_en term_en term_en term_en term_en vdd 0 rx_term
Xterm_c dqs_c term_en term_en term_en term_en term_en vdd 0 rx_term

* DQS amplifier and its load in the lane, with the dummy slicer pair held one in each clock state
Xamp dqs_t dqs_c amp_p amp_n vbp_ctle vdd 0 rx_ctle
Xload_slicer_a amp_p amp_n 0 load_qa load_qa_b vdd 0 rx_slicer
Xload_slicer_b amp_p amp_n vdd load_qb load_qb_b vdd 0 rx_slicer
Cw_amp_p amp_p 0 12f
Cw_amp_n amp_n 0 12f

* squarer into the preamble gate, held closed
Xsquarer amp_p amp_n strobe strobe_b vdd 0 rx_dqs_squarer
Cw_strobe strobe 0 8f
Xgate strobe 0 vdd strobe_gated gate_open vdd 0 rx_dqs_gate

.control
* Step by the local truncation error with a tight trtol, so the slow ramps take long steps and the
* strobe edges still land within about 1 ps. A mismatch sample times only the ramps, where a 500 ps step
* limit puts its trip points within 0.02 mV of a 200 ps one. The nominal runs keep 200 ps, because their
* duty-cycle error moves by 0.08 ps at 500 ps.
option trtol=1
if mismatch > 0
  tran 5p 91n 0 500p
else
  tran 5p 110.5n 0 200p
end
let pad = v(dqs_t) - v(dqs_c)
let half = v(vdd)[0] / 2
let idle_out_v = v(strobe)[0]

* Trip points of the pad voltage, upward from idle and back down. Both must lie above 0 V for an
* undriven strobe to read low whatever the squarer's state before. A part that idles high has no margin.
meas tran trip_up_at when v(strobe)=$&half rise=1
meas tran trip_down_at when v(strobe)=$&half fall=1 td=$&trip_up_at
meas tran trip_up_v find pad at=$&trip_up_at
meas tran trip_down_v find pad at=$&trip_down_at
let trip_up_mv = trip_up_v * 1000
let trip_down_mv = trip_down_v * 1000
let margin_mv = (trip_up_mv + trip_down_mv - abs(trip_up_mv - trip_down_mv)) / 2
if idle_out_v > half
  let margin_mv = 0
end

* Duty-cycle error at the squarer output and the squarer's own delay, over four cycles once the channel
* has settled. Rising and falling delays are averaged, so the designed offset cancels out of the delay.
* The channel's tail settles in three cycles: the fourth cycle's high time is within 0.3 ps of the ninth's.
if mismatch = 0
  let amp = v(amp_p) - v(amp_n)
  let settled = 104n
  meas tran rise_1 when v(strobe)=$&half rise=1 td=$&settled
  meas tran rise_2 when v(strobe)=$&half rise=2 td=$&settled
  meas tran rise_3 when v(strobe)=$&half rise=3 td=$&settled
  meas tran rise_4 when v(strobe)=$&half rise=4 td=$&settled
  meas tran rise_5 when v(strobe)=$&half rise=5 td=$&settled
  meas tran fall_1 when v(strobe)=$&half fall=1 td=$&rise_1
  meas tran fall_2 when v(strobe)=$&half fall=2 td=$&rise_1
  meas tran fall_3 when v(strobe)=$&half fall=3 td=$&rise_1
  meas tran fall_4 when v(strobe)=$&half fall=4 td=$&rise_1
  let high = (fall_1 - rise_1 + fall_2 - rise_2 + fall_3 - rise_3 + fall_4 - rise_4) / 4
  let period = (rise_5 - rise_1) / 4
  let dce_ps = abs(high - period / 2) * 1e12
  let early = rise_1 - 600p
  meas tran amp_rise when amp=0 rise=1 td=$&early
  let early = fall_1 - 600p
  meas tran amp_fall when amp=0 fall=1 td=$&early
  let squarer_delay_ps = (rise_1 - amp_rise + fall_1 - amp_fall) / 2 * 1e12

  echo "dce_ps = $&dce_ps"
  echo "squarer_delay_ps = $&squarer_delay_ps"
end

echo "idle_out_v = $&idle_out_v"
echo "trip_up_mv = $&trip_up_mv"
echo "trip_down_mv = $&trip_down_mv"
echo "margin_mv = $&margin_mv"
.endc

.end

* strobe: strobe path delay and reach, the strobe's whole-UI offset, start-up and late gate closing
.include ../analog/rx_dq_front.spice
.include ../analog/rx_lane.spice
.include ../dram/dram_driver.spice
.include ../dram/dram_channel.spice

.param ui=625p t0=10n
.param dqs=32 dsk=16 drop=6n start_high=0
.param post_end={t0+19*ui}

* supplies
Vdd vdd 0 {vdd}
Vdd_dram vdd_dram 0 {vdd}
Vddq vddq 0 {vddq}
Vhalf half 0 {vdd/2}

* strobe at the DRAM: half a tCK driven low, 2 tCK toggling preamble, BL16, 1.5 tCK postamble
Vtoggle toggle 0 pulse(0 {vdd} {t0-4*ui-25p} 50p 50p {ui-50p} {2*ui} 11)
Venvelope envelope 0 pwl(0 0 {t0-5*ui-25p} 0 {t0-5*ui+25p} {vdd} {post_end-25p} {vdd} {post_end+25p} 0)
Vstart start 0 pwl(0 {vdd*start_high} 3n {vdd*start_high} 3.05n 0)
Bdqs_t dqs_t_src 0 V = v(toggle) + v(start)
Bdqs_c dqs_c_src 0 V = v(envelope) - v(toggle)
* drivers at their middle code
Vcode_hi code_hi 0 {vdd}
Vcode_lo code_lo 0 0
Rdqs_t dqs_t_src dqs_t_data 100
Rdqs_c dqs_c_src dqs_c_data 100
Xdriver_t dqs_t_data dqs_t_tx code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ vddq vdd_dram 0 dram_driver
Xdriver_c dqs_c_data dqs_c_tx code_hi code_lo code_lo code_lo code_lo code_hi code_lo code_lo code_lo code_lo
+ vddq vdd_dram 0 dram_driver
Xchannel_t dqs_t_tx dqs_t_pad dram_channel_line
Xchannel_c dqs_c_tx dqs_c_pad dram_channel_line

* logic: clear, then arm in the idle gap; arm drops drop after the postamble
Vclr clr_src 0 pwl(0 0 4n 0 4.1n {vdd} 5n {vdd} 5.1n 0)
Varm arm_src 0 pwl(0 0 6n 0 6.1n {vdd} {post_end+drop} {vdd} {post_end+drop+100p} 0)
Rclr clr_src strobe_clr 200
Rarm arm_src gate_arm 200

* codes
Vterm term_en 0 {vdd}
Vbias bias_en 0 {vdd}
Vvref5 vref5 0 {vdd}
Vvref0 vref0 0 0
Vdqs5 dqs5 0 {vdd*(floor(dqs/32)-2*floor(dqs/64))}
Vdqs4 dqs4 0 {vdd*(floor(dqs/16)-2*floor(dqs/32))}
Vdqs3 dqs3 0 {vdd*(floor(dqs/8)-2*floor(dqs/16))}
Vdqs2 dqs2 0 {vdd*(floor(dqs/4)-2*floor(dqs/8))}
Vdqs1 dqs1 0 {vdd*(floor(dqs/2)-2*floor(dqs/4))}
Vdqs0 dqs0 0 {vdd*(dqs-2*floor(dqs/2))}
Vdsk4 dsk4 0 {vdd*(floor(dsk/16)-2*floor(dsk/32))}
Vdsk3 dsk3 0 {vdd*(floor(dsk/8)-2*floor(dsk/16))}
Vdsk2 dsk2 0 {vdd*(floor(dsk/4)-2*floor(dsk/8))}
Vdsk1 dsk1 0 {vdd*(floor(dsk/2)-2*floor(dsk/4))}
Vdsk0 dsk0 0 {vdd*(dsk-2*floor(dsk/2))}

* receiver, DQ undriven
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xlane dq_pad dqs_t_pad dqs_c_pad term_en term_en term_en term_en term_en
+ vref5 vref0 vref0 vref0 vref0 vref0
+ dqs5 dqs4 dqs3 dqs2 dqs1 dqs0 dsk4 dsk3 dsk2 dsk1 dsk0
+ gate_arm strobe_clr bias_en ref_clk q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd 0 rx_lane
Cwclk wclk 0 20f
Cq q0 0 10f

.control
set ui = 625e-12
* Every run counts the write edges of its isolated burst, which must be exactly three, the first coming on the
* third rising clock edge of the burst. Runs 0 to 3 span the joint reach of the DQS line and the deskew; run 0
* starts with the strobe driven high, and run 4 repeats it from low for the first write edge. Runs 5 to 7 close
* the gate 0 to 4 ns after the postamble with the longest lines, while edges are still in them.
* Vectors made before the first run stay in the constants plot, so they outlive destroy all.
compose dqs_codes values 0 63 0 63 0 63 63 63
compose dsk_codes values 0 0 31 31 0 31 31 31
compose drops values 6n 6n 6n 6n 6n 0 2n 4n
compose starts values 1 0 0 0 0 0 0 0
let delays = vector(4)
let firsts = vector(2)
let wclk_faults = 0
let run = 0
while run < 8
  let dqs_now = dqs_codes[run]
  let dsk_now = dsk_codes[run]
  let drop_now = drops[run]
  let start_now = starts[run]
  alterparam dqs = $&dqs_now
  alterparam dsk = $&dsk_now
  alterparam drop = $&drop_now
  alterparam start_high = $&start_now
  reset
  save xlane.amp_p xlane.amp_n xlane.clk wclk half
  tran 2p 30n 0 10p

  * a threshold of exactly zero fails on a trace that starts at zero, and the amplifier crosses once
  * while the bias settles, so edges are counted from just before the preamble
  if run < 4
    let amp = v(xlane.amp_p) - v(xlane.amp_n)
    let clock = v(xlane.clk) - v(half)
    meas tran amp_a when amp=1m rise=5 td=6.5n
    meas tran clk_a when clock=0 rise=5 td=6.5n
    meas tran amp_b when amp=1m rise=9 td=6.5n
    meas tran clk_b when clock=0 rise=9 td=6.5n
    let delays[run] = (clk_a - amp_a + clk_b - amp_b) / 2
  end
  let write = v(wclk) - v(half)
  if run = 0 | run = 4
    meas tran first when write=0 rise=1
    let firsts[run/4] = first
  end

  let above = v(wclk) gt v(half)
  let count = length(above)
  let rises = (above[1,count-1] - above[0,count-2]) gt 0.5
  let edges = floor(mean(rises) * length(rises) + 0.5)
  meas tran first_write when write=0 rise=1 td=6.5n
  let later = time gt first_write
  let clock_up = v(xlane.clk) gt v(half)
  let clock_rises = (clock_up[1,count-1] - clock_up[0,count-2]) gt 0.5
  let before = clock_rises * (1 - later[1,count-1])
  let leading = floor(mean(before) * length(before) + 0.5)
  let clock_edges = floor(mean(clock_rises) * length(clock_rises) + 0.5)
  let wclk_faults = wclk_faults + abs(edges - 3) + abs(leading - 3)
  let drop_ns = drop_now * 1e9
  echo run dqs $&dqs_now deskew $&dsk_now drop_ns $&drop_ns start_high $&start_now write_edges $&edges clock_edges_before_first_write $&leading clock_edges $&clock_edges
  destroy all
  let run = run + 1
end

* where the mid-eye target falls in the reach; bits skewed 100 ps either way must fit too
let low = delays[0]
let high = delays[3]
let middle = (low + high) / 2
let m = floor(middle / $ui)
let target = (m + 0.5) * $ui
let room_low = target - 100e-12 - low
let room_high = high - target - 100e-12
let delay0_ps = low * 1e12
let line_range_ps = (delays[1] - low) * 1e12
let deskew_range_ps = (delays[2] - low) * 1e12
let reach_ps = (high - low) * 1e12
let skew_room_ps = (room_low + room_high - abs(room_low - room_high)) / 2 * 1e12
let target_place = (target - low) / (high - low)
let first_wclk_shift_ui = floor(abs(firsts[0] - firsts[1]) / $ui + 0.5)
print delay0_ps line_range_ps deskew_range_ps reach_ps m target_place skew_room_ps
print first_wclk_shift_ui wclk_faults
.endc
.end

* strobe: strobe path delay, whole-UI offset, pulses lost and write edges at the code corners
.include ../analog/rx_dq_front.spice
.include ../analog/rx_lane.spice
.include ../dram/dram_driver.spice
.include ../dram/dram_channel.spice

.param ui=625p lead=50n
.param dqs=63 dsk=31 drop=6n start_high=0
.param t0={lead+5*ui}
.param post_end={t0+19*ui}

* The bias starts from the node voltages that the long run settled to, because ngspice's operating point
* sees a switched-capacitor reference as open. rx_lane puts them in through .ic, the banks too.
.param start_ref_top=1.1891 start_amp_out=1.3736 start_vbn_raw=0.89391 start_vbn_dly=0.89281
.param start_bank_a=1.1961 start_bank_b=1.8

* Step by the local truncation error with a tight trtol and a 1 ns tmax. The burst edges land within 1 ps
* of a 10 ps tmax run. A trtol of 7 or a chgtol of 1e-13 moves them by 10 to 30 ps, and a 2 ns tmax flips
* the gate's latch when the strobe driven high at the start is released.
.option trtol=1 klu

* The control block runs this through run, never tran, because an option changed while a run is stopped
* only reaches the deck's own analysis when it resumes.
.param tran_stop=100n
.tran 5p {tran_stop} 0 1n

* supplies
Vdd vdd 0 {vdd}
Vdd_dram vdd_dram 0 {vdd}
Vddq vddq 0 {vddq}

* strobe at the DRAM: half a tCK driven low, 2 tCK toggling preamble, BL16, 1.5 tCK postamble
Vtoggle toggle 0 pulse(0 {vdd} {t0-4*ui-25p} 50p 50p {ui-50p} {2*ui} 11)
Venvelope envelope 0 pwl(0 0 {lead-25p} 0 {lead+25p} {vdd} {post_end-25p} {vdd} {post_end+25p} 0)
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
Vclr clr_src 0 pwl(0 0 {lead-3n} 0 {lead-2.9n} {vdd} {lead-2n} {vdd} {lead-1.9n} 0)
Varm arm_src 0 pwl(0 0 {lead-1n} 0 {lead-0.9n} {vdd} {post_end+drop} {vdd} {post_end+drop+100p} 0)
Rclr clr_src strobe_clr 200
Rarm arm_src gate_arm 200

* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200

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
Xlane dq_pad dqs_t_pad dqs_c_pad term_en term_en term_en term_en term_en
+ vref5 vref0 vref0 vref0 vref0 vref0
+ dqs5 dqs4 dqs3 dqs2 dqs1 dqs0 dsk4 dsk3 dsk2 dsk1 dsk0
+ gate_arm strobe_clr bias_en ref_clk q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd 0 rx_lane
+ bias_ref_top={start_ref_top} bias_amp_out={start_amp_out} bias_vbn_raw={start_vbn_raw} bias_vbn_dly={start_vbn_dly}
+ bias_bank_a={start_bank_a} bias_bank_b={start_bank_b}
Cwclk wclk 0 20f
Cq q0 0 10f

.control
set wr_singlescale
set wr_vecnames
option numdgt=10

* Run 0 settles the bias for settle and then runs a burst at the longest lines. Run 1 repeats that burst
* from the settled node voltages with the same 150 ns of ref_clk before it, so the post script can check
* the short start against the long run. Run 5 runs it once more with a 50 ns lead, like the other short
* runs. Runs 0, 1 and 5 drop the arm 4, 0 and 2 ns after the postamble, while edges are still in the lines,
* and the drop comes after the last edge that the start check compares. Runs 2 to 4 reach the other code
* corners, run 2 with the strobe driven high at the start.
* Vectors made before the first analysis stay in the constants plot, so they outlive destroy all.
compose dqs_codes values 63 63 0 63 0 63
compose dsk_codes values 31 31 0 0 31 31
compose drops values 4e-9 0 6e-9 6e-9 6e-9 2e-9
compose starts values 0 0 1 0 0 0
compose leads values 150e-9 150e-9 50e-9 50e-9 50e-9 50e-9
* The bench's script runs run 0 alone, then each short run in a deck of its own from the settled node
* voltages that run 0 printed. The list ends in 6, past the last run, because ngspice can't index a vector
* of one.
compose run_list values 0 1 2 3 4 5 6
let runs = length(dqs_codes)
* At ss, -40 C and 1.71 V vbn_dly is within 7 uV of its final value at 640 ns, which is about 0.05 ps.
let settle = 640e-9
let run = 0
let next = 0
let found = 0
set bias_ports = ( vbn_dly )
set bias_inner = ( ref_top amp_out vbn_raw bank_a bank_b )

* Idle stretches run at trtol 7 and everything from 4 ns before the clear at trtol 1. A 640 ns settle
* at trtol 7 ends within 0.2 uV of the trtol 1 run on vbn_dly at tt, while trtol 20 or a reltol of 3e-3
* leaves it 90 uV low. At ss, -40 C and 1.71 V it ends 65 uV high, and the path at codes 63 and 31 comes
* 0.5 ps early. A start with the strobe driven high keeps trtol 1 over its release.
let trtol_idle = 7
let trtol_burst = 1
let release_end = 6e-9

* the long run starts from the bias block's own operating point
op
foreach node $bias_ports
  let found = v(xlane.$node)
  alterparam start_$node = $&found
end
foreach node $bias_inner
  let found = v(xlane.xbias.$node)
  alterparam start_$node = $&found
end
destroy all

while run_list[next] < runs
  let run = run_list[next]
  let dqs_now = dqs_codes[run]
  let dsk_now = dsk_codes[run]
  let drop_now = drops[run]
  let start_now = starts[run]
  let settle_now = settle * (run eq 0)
  let lead_now = settle_now + leads[run]
  let stop = lead_now + 24 * 625e-12 + drop_now + 6e-9
  let idle_end = lead_now - 4e-9
  alterparam dqs = $&dqs_now
  alterparam dsk = $&dsk_now
  alterparam drop = $&drop_now
  alterparam start_high = $&start_now
  alterparam lead = $&lead_now
  alterparam tran_stop = $&stop
  reset
  save dqs_t_src dqs_c_src xlane.amp_p xlane.amp_n xlane.gate_open xlane.clk wclk strobe_clr q7 q6 q5 q4 q3 q2 q1 q0
  foreach node $bias_ports
    save xlane.$node
  end
  foreach node $bias_inner
    save xlane.xbias.$node
  end

  * idle, burst
  if start_now > 0
    option trtol=$&trtol_burst
    stop when time > $&release_end
    run
    delete all
    option trtol=$&trtol_idle
    stop when time > $&idle_end
    resume
  else
    option trtol=$&trtol_idle
    stop when time > $&idle_end
    run
  end
  delete all
  option trtol=$&trtol_burst
  resume
  rusage trantime tranpoints

  let sent = v(dqs_t_src) - v(dqs_c_src)
  let amp = v(xlane.amp_p) - v(xlane.amp_n)
  let dqs_code = time * 0 + dqs_now
  let deskew_code = time * 0 + dsk_now
  let drop = time * 0 + drop_now
  let start_high = time * 0 + start_now
  let settle_time = time * 0 + settle_now
  let lead_time = time * 0 + leads[run]
  let run_count = time * 0 + runs
  let clear = v(strobe_clr)
  wrdata strobe_{$&run}.txt sent amp v(xlane.gate_open) v(xlane.clk) v(wclk) clear v(q7) v(q6) v(q5) v(q4) v(q3) v(q2) v(q1) v(q0) dqs_code deskew_code drop start_high settle_time lead_time run_count
  echo run $&run dqs $&dqs_now deskew $&dsk_now drop $&drop_now start_high $&start_now settle $&settle_now

  * bias node voltages at the end of the settling, at the same ref_clk phase as a short run's start
  if run = 0
    foreach node $bias_ports
      meas tran bias_node_v find v(xlane.$node) at=$&settle_now
      alterparam start_$node = $&bias_node_v
      echo settled $node $&bias_node_v
    end
    foreach node $bias_inner
      meas tran bias_node_v find v(xlane.xbias.$node) at=$&settle_now
      alterparam start_$node = $&bias_node_v
      echo settled $node $&bias_node_v
    end
  end
  destroy all
  let next = next + 1
end
.endc
.end

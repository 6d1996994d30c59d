* dqs_delay: DQS delay line at all 64 codes, biased from the switched-capacitor reference

.csparam vhigh = {vdd}

* The ramps are timed on a tighter truncation-error bound than ngspice's default, which leaves
* a few picoseconds of noise from code to code and between the runs.
.options trtol=2

* Settled bias for the short runs. The long run measures these and alterparam puts them in,
* because the operating point sees the switched capacitor as open and starts with dead lines.
* The bank that is passing its charge to ref_top sits a few millivolts above it, and a start
* that leaves the banks to the operating point loses that charge, 0.05% of the current.
.param ref_top_start = 1.2
.param amp_start = 1.5
.param raw_start = 0.83
.param vbn_start = 0.83
.param bank_a_start = 1.2
.param bank_b_start = {vdd}
.ic v(xbias.ref_top)={ref_top_start} v(xbias.amp_out)={amp_start} v(xbias.vbn_raw)={raw_start} v(vbn_dly)={vbn_start}
+ v(xbias.bank_a)={bank_a_start} v(xbias.bank_b)={bank_b_start}

* Run plan, in ns from the start of a short run (the long run's burst comes at 700 ns). The
* check run has 150 ns of ref_clk alone, then four-pulse bursts after idle at codes 63, 0, 31
* and 32 from 150, 175, 200 and 225 ns. The sweep run gives each code a 5 ns slot from 150 ns
* with two strobe pulses, and the code changes in the idle half of the slot, as the logic
* changes it between bursts. One more slot holds code 0 again after code 63.
* At ff the line is still 1.8 ps slow 50 ns after a start from the settled nodes and within
* 0.05 ps of the long run after 150 ns, so both short runs wait 150 ns.
.param shift = 0
.param burst = {50n+shift}
.param sweep = 1

* The long run goes through run and resume, because ngspice applies an option changed while a
* run is stopped only to the deck's own .tran.
.tran 5p 710n 0 1n

* supplies, the line on its own source so its current can be read
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Ven en 0 {vdd}

* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias

* 800 MHz strobe gated into bursts, through 50 ohm into a CMOS buffer like the rx_dqs_gate output
Vtrain train 0 pulse(0 {vdd} {burst+0.2n} 50p 50p 575p 1.25n)
Vwindow window 0 pwl(0 0 {burst-0.4n} 0 {burst-0.1n} 1 {burst+4.9n} 1 {burst+5n} 0 {burst+24.6n} 0
+ {burst+24.9n} 1 {burst+29.9n} 1 {burst+30n} 0 {burst+49.6n} 0 {burst+49.9n} 1 {burst+54.9n} 1 {burst+55n} 0
+ {burst+74.6n} 0 {burst+74.9n} 1 {burst+79.9n} 1 {burst+80n} 0)
Vpair pair 0 pulse(0 1 149.9n 50p 50p 2.4n 5n)
Vsteady steady 0 pwl(0 0 149.6n 0 149.9n 1 474.6n 1 474.9n 0)
Bstrobe clk_src 0 V = v(train) * (sweep ? v(pair) * v(steady) : v(window))
Rsrc clk_src clk_in 50
XMpb1 clk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb1 clk_b clk_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb2 dqs clk_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMnb2 dqs clk_b 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Codes: the burst codes in the check runs, or a count that steps 1.8 ns after the second pulse
* of each slot has left the line at its longest, and stops at code 0 after code 63
.param change = 149.2n
.param count_end = 470n
Vcount0 count0 0 pulse(0 {vdd} {change+5n} 20p 20p {5n-20p} 10n)
Vcount1 count1 0 pulse(0 {vdd} {change+10n} 20p 20p {10n-20p} 20n)
Vcount2 count2 0 pulse(0 {vdd} {change+20n} 20p 20p {20n-20p} 40n)
Vcount3 count3 0 pulse(0 {vdd} {change+40n} 20p 20p {40n-20p} 80n)
Vcount4 count4 0 pulse(0 {vdd} {change+80n} 20p 20p {80n-20p} 160n)
Vcount5 count5 0 pulse(0 {vdd} {change+160n} 20p 20p {160n-20p} 320n)
Bcode5 code5 0 V = sweep ? v(count5)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+65n ? 0 : 1)
Bcode4 code4 0 V = sweep ? v(count4)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode3 code3 0 V = sweep ? v(count3)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode2 code2 0 V = sweep ? v(count2)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode1 code1 0 V = sweep ? v(count1)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode0 code0 0 V = sweep ? v(count0)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)

Xdut dqs code5 code4 code3 code2 code1 code0 vbn_dly vbp_dly out vdd_line 0 rx_dqs_delay

* The byte's eight deskew inputs (the first cell's trigger gates and the input inverter) and
* 60 fF for the wire that runs across it
Xdeskew_load out vdd 0 dqs_delay_deskew_inputs
Cwire out 0 60f
.subckt dqs_delay_deskew_inputs in vdd vss
XMt vss in vss vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=8 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgp edge in vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 m=8 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn edge in vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 m=8 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip in_b in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 m=8 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMin in_b in vss vss sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=8 ad=0.435 as=0.435 pd=3.58 ps=3.58
.ends

.control
let half = vhigh/2
let rise = vector(64)
let fall = vector(64)
let idd = vector(64)
let first = vector(4)
compose burst_codes values 63 0 31 32
let failed = 0
let settled = vector(6)
let long = vector(2)
save dqs out vline#branch xbias.ref_top xbias.amp_out xbias.vbn_raw vbn_dly xbias.bank_a xbias.bank_b

* Long run: the bias settles, then the reference burst at code 63 at 700 ns. It and the check
* run from the settled nodes take a 1 ns step bound, because the lines idle through most of them,
* and reltol=3e-5. After the start, the check run's vbn_dly creeps away from the long run's by an
* amount that shrinks with reltol. At ss, -40 C and 1.71 V the two runs part by 0.73 ps at
* reltol=1e-4 and by 0.33 ps at 3e-5.
* The first 500 ns run at ngspice's default reltol and trtol. That leaves vbn_dly tens of
* microvolts off, and the tight tail brings it within 1 uV of an all-tight run by the read.
alterparam sweep = 0
alterparam shift = 650n
reset
option reltol=1e-3 trtol=7
stop when time = 500n
run
option reltol=3e-5 trtol=2
resume
delete all
rusage trantime tranpoints
meas tran ref_top_settled find v(xbias.ref_top) at=690n
meas tran amp_settled find v(xbias.amp_out) at=690n
meas tran raw_settled find v(xbias.vbn_raw) at=690n
meas tran vbn_settled find v(vbn_dly) at=690n
meas tran bank_a_settled find v(xbias.bank_a) at=690n
meas tran bank_b_settled find v(xbias.bank_b) at=690n
let long_rise = -1
let long_fall = -1
meas tran long_rise trig v(dqs) val=$&half td=699n rise=3 targ v(out) val=$&half td=699n rise=3
meas tran long_fall trig v(dqs) val=$&half td=699n fall=3 targ v(out) val=$&half td=699n fall=3
if long_rise < 0 | long_fall < 0
  let failed = failed + 1
end
let settled[0] = ref_top_settled
let settled[1] = amp_settled
let settled[2] = raw_settled
let settled[3] = vbn_settled
let settled[4] = bank_a_settled
let settled[5] = bank_b_settled
let long[0] = long_rise
let long[1] = long_fall
destroy all

* check run from the settled nodes: the same burst, then the other first-pulse bursts
alterparam shift = 100n
let value = settled[0]
alterparam ref_top_start = $&value
let value = settled[1]
alterparam amp_start = $&value
let value = settled[2]
alterparam raw_start = $&value
let value = settled[3]
alterparam vbn_start = $&value
let value = settled[4]
alterparam bank_a_start = $&value
let value = settled[5]
alterparam bank_b_start = $&value
reset
option reltol=3e-5
tran 5p 236n 0 1n
rusage trantime tranpoints
let short_rise = -1
let short_fall = -1
meas tran short_rise trig v(dqs) val=$&half td=149n rise=3 targ v(out) val=$&half td=149n rise=3
meas tran short_fall trig v(dqs) val=$&half td=149n fall=3 targ v(out) val=$&half td=149n fall=3
if short_rise < 0 | short_fall < 0
  let failed = failed + 1
end
let start_error_ps = max(abs(short_rise - long[0]), abs(short_fall - long[1])) * 1e12
print start_error_ps

* First pulse of each burst after 20 ns of idle, against the burst's third pulse. It must leave
* within half a period of the third pulse's delay, or it counts as lost.
* The ends and the middle codes are the worst, because there the most units move between the
* two cells of a side and the ramps are longest or shortest.
let index = 0
while index < 4
  let start = 150e-9 + 25e-9*index
  let input_width = -1
  let steady_width = -1
  let first_width = -1
  let first_delay = -1
  let steady = -1
  meas tran input_width trig v(dqs) val=$&half td=$&start rise=1 targ v(dqs) val=$&half td=$&start fall=1
  meas tran steady_width trig v(out) val=$&half td=$&start rise=3 targ v(out) val=$&half td=$&start fall=3
  meas tran first_width trig v(out) val=$&half td=$&start rise=1 targ v(out) val=$&half td=$&start fall=1
  meas tran first_delay trig v(dqs) val=$&half td=$&start rise=1 targ v(out) val=$&half td=$&start rise=1
  meas tran steady trig v(dqs) val=$&half td=$&start rise=3 targ v(out) val=$&half td=$&start rise=3
  if input_width < 0 | steady_width < 0 | first_width < 0 | first_delay < 0 | steady < 0
    let failed = failed + 1
  else
    if abs(first_delay - steady) > 625e-12
      let first_width = 0
    end
    let first[index] = (steady_width - first_width)*1e12
  end
  let index = index + 1
end
let input_pulse_ps = input_width*1e12
print input_pulse_ps
destroy all

* Sweep run, on a 200 ps step bound, which moves the largest step by 1.8 ps at tt, and at
* reltol=3e-4. At the default reltol single steps came out up to 4 ps off their neighbours at
* ss cold, a 21.4 ps step where reltol=1e-4 gives 17.3 ps.
alterparam sweep = 1
reset
option reltol=3e-4
tran 5p 477n 0 200p
rusage trantime tranpoints

* Every rising strobe edge must leave the line once, so edges pair by count from 149 ns. Each
* code is read on the second pulse of its slot, 2.25 ns after the code changed.
let late = time gt 149e-9
let above = (v(out) gt half) * late
let count = length(above)
let rises = (above[1,count-1] - above[0,count-2]) gt 0.5
let edges_out = floor(mean(rises) * length(rises) + 0.5)
let above = (v(dqs) gt half) * late
let rises = (above[1,count-1] - above[0,count-2]) gt 0.5
let edges_in = floor(mean(rises) * length(rises) + 0.5)
if edges_in ne edges_out
  echo "$&edges_in strobe edges in, $&edges_out out"
  let failed = failed + 1
end

* The supply current is taken over the 4 ns of a slot that hold both pulses, and scaled to a
* steady 800 MHz strobe.
let code = 0
while code < 65
  let edge = 2 + 2*code
  let delay_rise = -1
  let delay_fall = -1
  let current = 1
  meas tran delay_rise trig v(dqs) val=$&half td=149n rise=$&edge targ v(out) val=$&half td=149n rise=$&edge
  meas tran delay_fall trig v(dqs) val=$&half td=149n fall=$&edge targ v(out) val=$&half td=149n fall=$&edge
  let window_start = 150e-9 + 5e-9*code
  let window_end = window_start + 4e-9
  meas tran current avg i(vline) from=$&window_start to=$&window_end
  if delay_rise < 0 | delay_fall < 0 | current > 0
    let failed = failed + 1
  end
  if code < 64
    let rise[code] = delay_rise*1e12
    let fall[code] = delay_fall*1e12
    let idd[code] = -current*1.6e6
  end
  if code = 64
    let code_return_ps = max(abs(delay_rise*1e12 - rise[0]), abs(delay_fall*1e12 - fall[0]))
    print code_return_ps
  end
  let code = code + 1
end

* tables for the post script, which takes the steps, reversals, range and the worst first pulse;
* nothing if a measure failed
if failed = 0
  echo "code rise_ps fall_ps idd_ua" > delays.txt
  let code = 0
  while code < 64
    let rise_ps = rise[code]
    let fall_ps = fall[code]
    let idd_ua = idd[code]
    echo "$&code $&rise_ps $&fall_ps $&idd_ua" >> delays.txt
    let code = code + 1
  end
  echo "code loss_ps" > first.txt
  let index = 0
  while index < 4
    let code = burst_codes[index]
    let loss_ps = first[index]
    echo "$&code $&loss_ps" >> first.txt
    let index = index + 1
  end
else
  echo "no table written, $&failed measurements failed"
end
rusage
.endc

.end

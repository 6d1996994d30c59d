* deskew: per-bit deskew at all 32 codes, biased from the switched-capacitor reference and loaded as in the lane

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
.param raw_start = 0.85
.param vbn_start = 0.85
.param bank_a_start = 1.2
.param bank_b_start = {vdd}
.ic v(xbias.ref_top)={ref_top_start} v(xbias.amp_out)={amp_start} v(xbias.vbn_raw)={raw_start} v(vbn_dly)={vbn_start}
+ v(xbias.bank_a)={bank_a_start} v(xbias.bank_b)={bank_b_start}

* Run plan, in ns from the start of a short run (the long run is 650 ns later). The check run
* has 50 ns of ref_clk alone, then one pulse after idle at codes 31, 0, 15 and 16 from 50, 75,
* 100 and 125 ns, each followed by three more. The sweep run gives each code a 5 ns slot from
* 50 ns with two strobe pulses, and the code changes in the idle half of the slot, as the logic
* changes it between bursts. Six more slots hold code 0 again after code 31.
.param shift = 0
.param burst = {50n+shift}
.param sweep = 1

* The long run goes through run and resume, because ngspice applies an option changed while a
* run is stopped only to the deck's own .tran.
.tran 5p 715n 0 1n

* supplies, the deskew on its own source so its current can be read
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Ven en 0 {vdd}

* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias

* 800 MHz strobe gated into bursts, through 50 ohm into a buffer like the rx_dqs_delay output
Vtrain train 0 pulse(0 {vdd} {burst+0.2n} 50p 50p 575p 1.25n)
Vwindow window 0 pwl(0 0 {burst-0.4n} 0 {burst-0.1n} 1 {burst+4.9n} 1 {burst+5n} 0 {burst+24.6n} 0
+ {burst+24.9n} 1 {burst+29.9n} 1 {burst+30n} 0 {burst+49.6n} 0 {burst+49.9n} 1 {burst+54.9n} 1 {burst+55n} 0
+ {burst+74.6n} 0 {burst+74.9n} 1 {burst+79.9n} 1 {burst+80n} 0)
Vpair pair 0 pulse(0 1 49.9n 50p 50p 2.4n 5n)
Vsteady steady 0 pwl(0 0 49.6n 0 49.9n 1 239.6n 1 239.9n 0)
Bstrobe strobe_src 0 V = v(train) * (sweep ? v(pair) * v(steady) : v(window))
Rsrc strobe_src strobe_in 50
XMpb1 strobe_b strobe_in vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMnb1 strobe_b strobe_in 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMpb2 dqs strobe_b vdd vdd sky130_fd_pr__pfet_01v8 W=12 L=0.15 nf=4 ad=1.74 as=2.61 pd=15.48 ps=23.22
XMnb2 dqs strobe_b 0 0 sky130_fd_pr__nfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16

* inputs of the seven other bits (the first cell's trigger gates and the input inverter) and the
* wire across the byte
XMt 0 dqs 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMgp other_edge dqs vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.3 nf=1 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMgn other_edge dqs 0 0 sky130_fd_pr__nfet_01v8 W=0.5 L=0.3 nf=1 m=7 ad=0.145 as=0.145 pd=1.58 ps=1.58
XMip other_b dqs vdd vdd sky130_fd_pr__pfet_01v8 W=3 L=0.15 nf=1 m=7 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMin other_b dqs 0 0 sky130_fd_pr__nfet_01v8 W=1.5 L=0.15 nf=1 m=7 ad=0.435 as=0.435 pd=3.58 ps=3.58
Cwire dqs 0 60f

* Codes: the burst codes in the check runs, or a count that steps in the idle half of each slot
* and stops at code 0 after code 31
.param change = 49.2n
.param count_end = 210n
Vcount0 count0 0 pulse(0 {vdd} {change+5n} 20p 20p {5n-20p} 10n)
Vcount1 count1 0 pulse(0 {vdd} {change+10n} 20p 20p {10n-20p} 20n)
Vcount2 count2 0 pulse(0 {vdd} {change+20n} 20p 20p {20n-20p} 40n)
Vcount3 count3 0 pulse(0 {vdd} {change+40n} 20p 20p {40n-20p} 80n)
Vcount4 count4 0 pulse(0 {vdd} {change+80n} 20p 20p {80n-20p} 160n)
Bcode4 code4 0 V = sweep ? v(count4)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+65n ? 0 : 1)
Bcode3 code3 0 V = sweep ? v(count3)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode2 code2 0 V = sweep ? v(count2)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode1 code1 0 V = sweep ? v(count1)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)
Bcode0 code0 0 V = sweep ? v(count0)*(time < count_end) : vdd*(time < burst+15n ? 1 : time < burst+40n ? 0 : time < burst+65n ? 1 : 0)

Xdut dqs code4 code3 code2 code1 code0 vbn_dly vbp_dly clk clkb vdd_line 0 rx_deskew

* Loads as in the lane. clk: slicer A, the divider's clock inverter, the clock gates of the four
* demultiplexer windows and 25 fF of wire plus 3 fF inside rx_demux. clkb: slicer B, the
* windows' clkb gates and the same wire.
Vsp sp 0 0.41
Vsn sn 0 0.39
Rsp sp inp 1k
Rsn sn inn 1k
Xslicer_a inp inn clk qa qa_b vdd 0 rx_slicer
Xslicer_b inp inn clkb qb qb_b vdd 0 rx_slicer
XMdivp divider_ck clk vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 nf=1 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XMdivn divider_ck clk 0 0 sky130_fd_pr__nfet_01v8 W=0.84 L=0.15 nf=1 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwck_n 0 clk 0 0 sky130_fd_pr__nfet_01v8 W=0.42 L=0.15 nf=1 m=4 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMwck_p vdd clk vdd vdd sky130_fd_pr__pfet_01v8 W=0.84 L=0.15 nf=1 m=4 ad=0.2436 as=0.2436 pd=2.26 ps=2.26
XMwckb_n 0 clkb 0 0 sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 nf=1 m=4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XMwckb_p vdd clkb vdd vdd sky130_fd_pr__pfet_01v8 W=0.64 L=0.15 nf=1 m=4 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
Cw_clk clk 0 28f
Cw_clkb clkb 0 28f

.control
let half = vhigh/2
let rise = vector(32)
let fall = vector(32)
let skew_up = vector(32)
let skew_down = vector(32)
let idd = vector(32)
let first = vector(8)
compose burst_codes values 31 0 15 16
let failed = 0
let settled = vector(6)
let long = vector(2)
save dqs clk clkb vline#branch xbias.ref_top xbias.amp_out xbias.vbn_raw vbn_dly xbias.bank_a xbias.bank_b

* Long run: the bias settles, then the reference burst at code 31 at 700 ns. It and the check
* run from the settled nodes take a 1 ns step bound, because the line idles through most of them,
* and a tenth of the default reltol. At the default the two runs part by up to 1.7 ps at ss cold
* from integration error alone. The reference settles within 520 ns at ss, -40 C and 1.71 V,
* and in the DQS line's long run there vbn_dly moved by less than 0.5 uV after 690 ns, so the
* nodes are read at 690 ns.
* The first 450 ns run at ngspice's default reltol and trtol. That leaves vbn_dly tens of
* microvolts off, and the tighter tail brings it back by the read.
alterparam sweep = 0
alterparam shift = 650n
reset
option reltol=1e-3 trtol=7
stop when time = 450n
run
option reltol=1e-4 trtol=2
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
meas tran long_rise trig v(dqs) val=$&half td=699n rise=3 targ v(clk) val=$&half td=699n rise=3
meas tran long_fall trig v(dqs) val=$&half td=699n fall=3 targ v(clk) val=$&half td=699n fall=3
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
alterparam shift = 0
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
option reltol=1e-4
tran 5p 152n 0 1n
rusage trantime tranpoints
let short_rise = -1
let short_fall = -1
meas tran short_rise trig v(dqs) val=$&half td=49n rise=3 targ v(clk) val=$&half td=49n rise=3
meas tran short_fall trig v(dqs) val=$&half td=49n fall=3 targ v(clk) val=$&half td=49n fall=3
if short_rise < 0 | short_fall < 0
  let failed = failed + 1
end
let start_error_ps = max(abs(short_rise - long[0]), abs(short_fall - long[1])) * 1e12
print start_error_ps

* First pulse of each burst after 20 ns of idle, on clk and on clkb (which falls where clk
* rises), against the burst's third pulse. It must leave within half a period of the third
* pulse's delay, or it counts as lost. The ends and the middle codes are the worst, because
* there the ramps are longest or shortest and the most units move at once.
let index = 0
while index < 4
  let start = 50e-9 + 25e-9*index
  let clk_steady = -1
  let clkb_steady = -1
  let clk_width = -1
  let clkb_width = -1
  let clk_delay = -1
  let clkb_delay = -1
  let steady = -1
  meas tran clk_steady trig v(clk) val=$&half td=$&start rise=3 targ v(clk) val=$&half td=$&start fall=3
  meas tran clkb_steady trig v(clkb) val=$&half td=$&start fall=3 targ v(clkb) val=$&half td=$&start rise=3
  meas tran clk_width trig v(clk) val=$&half td=$&start rise=1 targ v(clk) val=$&half td=$&start fall=1
  meas tran clkb_width trig v(clkb) val=$&half td=$&start fall=1 targ v(clkb) val=$&half td=$&start rise=1
  meas tran clk_delay trig v(dqs) val=$&half td=$&start rise=1 targ v(clk) val=$&half td=$&start rise=1
  meas tran clkb_delay trig v(dqs) val=$&half td=$&start rise=1 targ v(clkb) val=$&half td=$&start fall=1
  meas tran steady trig v(dqs) val=$&half td=$&start rise=3 targ v(clk) val=$&half td=$&start rise=3
  if clk_steady < 0 | clkb_steady < 0 | clk_width < 0 | clkb_width < 0 | clk_delay < 0 | clkb_delay < 0 | steady < 0
    let failed = failed + 1
  else
    if abs(clk_delay - steady) > 625e-12
      let clk_width = 0
    end
    if abs(clkb_delay - steady) > 625e-12
      let clkb_width = 0
    end
    let first[2*index] = (clk_steady - clk_width)*1e12
    let first[2*index+1] = (clkb_steady - clkb_width)*1e12
  end
  let index = index + 1
end
destroy all

* sweep run
alterparam sweep = 1
reset
option reltol=1e-3
tran 5p 242n 0 200p
rusage trantime tranpoints

* Every rising strobe edge must make one clk edge, so edges pair by count from 49 ns. Each code
* is read on the second pulse of its slot, 2.25 ns after the code changed. The supply current is
* taken over the 4 ns of a slot that hold both pulses, and scaled to a steady 800 MHz strobe.
let late = time gt 49e-9
let above = (v(clk) gt half) * late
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
let code = 0
while code < 38
  let edge = 2 + 2*code
  let in_rise = -1
  let in_fall = -1
  let clk_rise = -1
  let clk_fall = -1
  let clkb_rise = -1
  let clkb_fall = -1
  let current = 1
  meas tran in_rise when v(dqs)=$&half td=49n rise=$&edge
  meas tran in_fall when v(dqs)=$&half td=49n fall=$&edge
  meas tran clk_rise when v(clk)=$&half td=49n rise=$&edge
  meas tran clk_fall when v(clk)=$&half td=49n fall=$&edge
  meas tran clkb_fall when v(clkb)=$&half td=49n fall=$&edge
  meas tran clkb_rise when v(clkb)=$&half td=49n rise=$&edge
  let window_start = 50e-9 + 5e-9*code
  let window_end = window_start + 4e-9
  meas tran current avg i(vline) from=$&window_start to=$&window_end
  if in_rise < 0 | in_fall < 0 | clk_rise < 0 | clk_fall < 0 | clkb_rise < 0 | clkb_fall < 0 | current > 0
    let failed = failed + 1
  end
  if code < 32
    let rise[code] = (clk_rise - in_rise)*1e12
    let fall[code] = (clk_fall - in_fall)*1e12
    let skew_up[code] = (clkb_fall - clk_rise)*1e12
    let skew_down[code] = (clkb_rise - clk_fall)*1e12
    let idd[code] = -current*1.6e6
  end
  if code = 32
    let code_return_ps = max(abs((clk_rise - in_rise)*1e12 - rise[0]), abs((clk_fall - in_fall)*1e12 - fall[0]))
    print code_return_ps
  end
  if code = 37
    let code_return_held_ps = max(abs((clk_rise - in_rise)*1e12 - rise[0]), abs((clk_fall - in_fall)*1e12 - fall[0]))
    print code_return_held_ps
  end
  let code = code + 1
end

* tables for the post script, which takes steps and reversals on both edges, because slicer A
* samples on the rising strobe edge and slicer B on the falling one; nothing if a measure failed
if failed = 0
  echo "code rise_ps fall_ps skew_up_ps skew_down_ps idd_ua" > delays.txt
  let code = 0
  while code < 32
    let rise_ps = rise[code]
    let fall_ps = fall[code]
    let up_ps = skew_up[code]
    let down_ps = skew_down[code]
    let idd_ua = idd[code]
    echo "$&code $&rise_ps $&fall_ps $&up_ps $&down_ps $&idd_ua" >> delays.txt
    let code = code + 1
  end
  echo "code output loss_ps" > first.txt
  let index = 0
  while index < 4
    let code = burst_codes[index]
    let clk_loss = first[2*index]
    let clkb_loss = first[2*index+1]
    echo "$&code 0 $&clk_loss" >> first.txt
    echo "$&code 1 $&clkb_loss" >> first.txt
    let index = index + 1
  end
else
  echo "no table written, $&failed measurements failed"
end
rusage
.endc

.end

* deskew: per-bit deskew at all 32 codes, biased from rx_bias and loaded by both slicer clocks

.csparam vhigh = {vdd}

* supplies, the deskew on its own source so its current can be read
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Ven en 0 {vdd}

* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias

* 800 MHz strobe through 50 ohm into a buffer like the rx_dqs_delay output stage
Vstrobe strobe_src 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rsrc strobe_src strobe_in 50
XMpb1 strobe_b strobe_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb1 strobe_b strobe_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb2 dqs strobe_b vdd vdd sky130_fd_pr__pfet_01v8 W=7 L=0.15 nf=2 ad=1.015 as=2.03 pd=7.58 ps=15.16
XMnb2 dqs strobe_b 0 0 sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=2 ad=0.435 as=0.87 pd=3.58 ps=7.16

* input stages of the seven other bits and the wire across the byte
XMpd other dqs vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 m=7 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnd other dqs 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 m=7 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire dqs 0 30f

* code inputs, set by the loop below
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

Xdut dqs code4 code3 code2 code1 code0 vbn_dly vbp_dly clk clkb vdd_line 0 rx_deskew

* slicer A on clk, slicer B on clkb, and the divider's 10 fF on clk
Vsp sp 0 0.41
Vsn sn 0 0.39
Rsp sp inp 1k
Rsn sn inn 1k
Xslicer_a inp inn clk qa qa_b vdd 0 rx_slicer
Xslicer_b inp inn clkb qb qb_b vdd 0 rx_slicer
Cdivider clk 0 10f

.control
let half = vhigh/2
let rise = vector(32)
let fall = vector(32)
let skew_up = vector(32)
let skew_down = vector(32)
let idd = vector(32)
let failed = 0
save dqs clk clkb vline#branch

* Every figure comes from the fourth strobe period, after the line and the bias have settled.
* The line never inverts and clk starts low, so its k-th edge belongs to the k-th input edge
* even where the delay is longer than a period.
let code = 0
while code < 32
  let rest = code
  let level4 = floor(rest/16)*vhigh
  let rest = rest - 16*floor(rest/16)
  let level3 = floor(rest/8)*vhigh
  let rest = rest - 8*floor(rest/8)
  let level2 = floor(rest/4)*vhigh
  let rest = rest - 4*floor(rest/4)
  let level1 = floor(rest/2)*vhigh
  let rest = rest - 2*floor(rest/2)
  let level0 = rest*vhigh
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0

  tran 2p 6.6n 0 4p

  let in_rise = -1
  let in_fall = -1
  let clk_rise = -1
  let clk_fall = -1
  let clkb_rise = -1
  let clkb_fall = -1
  let current = 1
  meas tran in_rise when v(dqs)=$&half rise=4
  meas tran in_fall when v(dqs)=$&half fall=4
  meas tran clk_rise when v(clk)=$&half rise=4
  meas tran clk_fall when v(clk)=$&half fall=4
  meas tran clkb_rise when v(clkb)=$&half rise=4
  meas tran clkb_fall when v(clkb)=$&half fall=4
  let period_end = in_rise + 1.25e-9
  meas tran current avg i(vline) from=$&in_rise to=$&period_end
  if in_rise < 0 | in_fall < 0 | clk_rise < 0 | clk_fall < 0 | clkb_rise < 0 | clkb_fall < 0
    let failed = failed + 1
  end
  if current > 0
    let failed = failed + 1
  end
  let rise[code] = (clk_rise - in_rise)*1e12
  let fall[code] = (clk_fall - in_fall)*1e12
  let skew_up[code] = (clkb_fall - clk_rise)*1e12
  let skew_down[code] = (clkb_rise - clk_fall)*1e12
  let idd[code] = -current*1e6
  destroy all
  let code = code + 1
end

* table for the post script, which takes steps and reversals on both edges, because slicer A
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
else
  echo "no table written, $&failed measurements failed"
end

* first pulse after an idle strobe
* The operating point stands for a long idle gap, and 20 ns more of low input follow before a
* 600 ps pulse from the same driver. The first clk pulse is printed at code 0 and at code 31,
* next to the pulse width that reached the deskew input.
alter @vstrobe[pulse] = [ 0 $&vhigh 20n 50p 50p 550p 1.25n ]
let end_code = 0
while end_code < 2
  let level = end_code*vhigh
  let code = 31*end_code
  alter vcode4 dc = $&level
  alter vcode3 dc = $&level
  alter vcode2 dc = $&level
  alter vcode1 dc = $&level
  alter vcode0 dc = $&level

  tran 2p 23.5n 0 4p

  let in_rise = -1
  let in_fall = -1
  let clk_rise = -1
  let clk_fall = -1
  meas tran in_rise when v(dqs)=$&half rise=1
  meas tran in_fall when v(dqs)=$&half fall=1
  meas tran clk_rise when v(clk)=$&half rise=1
  meas tran clk_fall when v(clk)=$&half fall=1
  if in_rise > 0 & in_fall > in_rise & clk_rise > in_rise & clk_fall > clk_rise
    let first_input_ps = (in_fall - in_rise)*1e12
    let first_pulse_ps = (clk_fall - clk_rise)*1e12
    let first_pulse_loss_ps = first_input_ps - first_pulse_ps
    print first_input_ps first_pulse_ps first_pulse_loss_ps
  else
    echo "first pulse not measured at code $&code"
  end
  destroy all
  let end_code = end_code + 1
end
.endc

.end

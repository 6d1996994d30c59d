* dqs_delay: DQS delay line at all 64 codes, biased from rx_bias

.csparam vhigh = {vdd}

* supplies, the line on its own source so its current can be read
Vdd vdd 0 {vdd}
Vline vdd_line 0 {vdd}
Ven en 0 {vdd}

* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias en ref_clk vbp_ctle vbn_dly vbp_dly vdd 0 rx_bias

* 800 MHz strobe through 50 ohm into a CMOS buffer whose last stage matches the rx_dqs_gate output
Vclk clk_src 0 pulse(0 {vdd} 0.2n 50p 50p 575p 1.25n)
Rsrc clk_src clk_in 50
XMpb1 clk_b clk_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnb1 clk_b clk_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpb2 dqs clk_b vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=2 ad=0.58 as=1.16 pd=4.58 ps=9.16
XMnb2 dqs clk_b 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* code inputs, set by the loop below
Vcode5 code5 0 0
Vcode4 code4 0 0
Vcode3 code3 0 0
Vcode2 code2 0 0
Vcode1 code1 0 0
Vcode0 code0 0 0

Xdut dqs code5 code4 code3 code2 code1 code0 vbn_dly vbp_dly out vdd_line 0 rx_dqs_delay

* Eight inverters of the deskew input size stand in for rx_deskew and its seven dummy inputs
* until that cell exists, with 30 fF for the wire that runs across the byte.
XMpl1 load1 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl1 load1 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl2 load2 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl2 load2 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl3 load3 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl3 load3 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl4 load4 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl4 load4 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl5 load5 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl5 load5 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl6 load6 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl6 load6 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl7 load7 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl7 load7 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMpl8 load8 out vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMnl8 load8 out 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cwire out 0 30f

.control
let half = vhigh/2
let rise = vector(64)
let fall = vector(64)
let idd = vector(64)
let failed = 0
save dqs out vline#branch

* We measure the third strobe period, so the line has settled from its operating point, and
* pair the third rising and falling edges at in and out. The line never inverts, so its k-th
* output edge belongs to the k-th input edge whatever the delay.
let code = 0
while code < 64
  let rest = code
  let level5 = floor(rest/32)*vhigh
  let rest = rest - 32*floor(rest/32)
  let level4 = floor(rest/16)*vhigh
  let rest = rest - 16*floor(rest/16)
  let level3 = floor(rest/8)*vhigh
  let rest = rest - 8*floor(rest/8)
  let level2 = floor(rest/4)*vhigh
  let rest = rest - 4*floor(rest/4)
  let level1 = floor(rest/2)*vhigh
  let rest = rest - 2*floor(rest/2)
  let level0 = rest*vhigh
  alter vcode5 dc = $&level5
  alter vcode4 dc = $&level4
  alter vcode3 dc = $&level3
  alter vcode2 dc = $&level2
  alter vcode1 dc = $&level1
  alter vcode0 dc = $&level0

  tran 2p 6.5n 0 4p

  let delay_rise = -1
  let delay_fall = -1
  let current = 1
  meas tran delay_rise trig v(dqs) val=$&half rise=3 targ v(out) val=$&half rise=3
  meas tran delay_fall trig v(dqs) val=$&half fall=3 targ v(out) val=$&half fall=3
  meas tran current avg i(vline) from=2.7n to=3.95n
  if delay_rise < 0
    let failed = failed + 1
  end
  if delay_fall < 0
    let failed = failed + 1
  end
  if current > 0
    let failed = failed + 1
  end
  let rise[code] = delay_rise*1e12
  let fall[code] = delay_fall*1e12
  let idd[code] = -current*1e6
  destroy all
  let code = code + 1
end

* table for the post script, which takes the steps, reversals and range; nothing if a measure failed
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
else
  echo "no table written, $&failed measurements failed"
end

* First pulse of a burst. The operating point is the line after a long idle with the strobe low,
* and each run holds the strobe low for 20 ns more. A first output edge more than half a period
* away from the code's settled delay belongs to a later input pulse, so the first one was lost.
let hold = 20.2e-9
alter @vclk[pulse] = [ 0 $&vhigh $&hold 50p 50p 575p 1.25n ]
let pass = 0
while pass < 2
  let code = 63*pass
  let level = pass*vhigh
  alter vcode5 dc = $&level
  alter vcode4 dc = $&level
  alter vcode3 dc = $&level
  alter vcode2 dc = $&level
  alter vcode1 dc = $&level
  alter vcode0 dc = $&level

  tran 2p 25n 0 4p

  let input_width = -1
  let first_width = -1
  let first_delay = -1
  meas tran input_width trig v(dqs) val=$&half td=20n rise=1 targ v(dqs) val=$&half td=20n fall=1
  meas tran first_width trig v(out) val=$&half td=20n rise=1 targ v(out) val=$&half td=20n fall=1
  meas tran first_delay trig v(dqs) val=$&half td=20n rise=1 targ v(out) val=$&half td=20n rise=1
  if input_width < 0 | first_width < 0 | first_delay < 0
    echo "first pulse not measured at code $&code"
  else
    let settled = rise[code]*1e-12
    if abs(first_delay - settled) > 625e-12
      echo "first pulse lost at code $&code"
      let first_pulse_ps = 0
    else
      let first_pulse_ps = first_width*1e12
    end
    let first_pulse_loss_ps = input_width*1e12 - first_pulse_ps
    echo "first_pulse_ps = $&first_pulse_ps"
    echo "first_pulse_loss_ps = $&first_pulse_loss_ps"
    if pass = 0
      let input_pulse_ps = input_width*1e12
      echo "input_pulse_ps = $&input_pulse_ps"
    end
  end
  destroy all
  let pass = pass + 1
end
.endc

.end

* bias: settling, ripple and current of the switched-capacitor delay reference

.csparam vhigh = {vdd}

* The strobe path's ramps at the largest codes, DQS line and deskew together, which turn the
* current ripple into timing ripple. The lines' own benches give about 1.3 ns at ss.
.csparam path_ramps = 1.5e-9

* supplies, the bias on its own source so its current can be read
Vdd vdd_bias 0 {vdd}
Vcell vdd_cell 0 {vdd}
Ven en 0 {vdd}

* Logic's free-running 100 MHz clock, 200 ohm like the other logic outputs. It runs from 1 ns,
* stops low at 2 us for 1 us, and runs again from 3 us.
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Vstop stop 0 pwl(0 1 2000.5n 1 2000.6n 0 3000.5n 0 3000.6n 1)
Bref_clk ref_clk_gated 0 V = v(ref_clk_src) * v(stop)
Rref_clk ref_clk_gated ref_clk 200
Xbias en ref_clk vbp_ctle vbn_dly vbp_dly vdd_bias 0 rx_bias

* Loads: the CTLE tails' gates, and the gates of every current source in the byte's lines (the
* DQS line's four cells of W=32 and two cells of W=43 in each of eight deskew lines, all L=0.25)
* as one device in inversion.
XMctle vdd_cell vbp_ctle vdd_cell vdd_cell sky130_fd_pr__pfet_01v8 W=36 L=0.5 nf=18 ad=5.22 as=5.51 pd=40 ps=42
XMsources 0 vbn_dly 0 0 sky130_fd_pr__nfet_01v8 W=816 L=0.25 nf=408 ad=118.3 as=118.6 pd=1632 ps=1634

* one source unit, held at mid-rail, reads the reference current
Vsense sense 0 {vdd/2}
XMcopy sense vbn_dly 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.25 nf=2 ad=0.29 as=0.58 pd=3.16 ps=6.32

.control
save i(vsense) i(vdd) v(vbn_dly) xbias.ref_top
tran 50p 4000n 0 1n
let copy = -i(vsense)

* settled current: the last 100 ns before the stop, and the last 100 ns of the run
meas tran first_final avg copy from=1900n to=2000n
meas tran second_final avg copy from=3900n to=4000n
meas tran ripple_pp pp copy from=1900n to=2000n
meas tran current avg i(vdd) from=1900n to=2000n
let reference_ua = first_final*1e6
let current_ua = -current*1e6
let ripple_pct = ripple_pp/first_final*100
let ripple_ps = ripple_pct/100*path_ramps*1e12
print reference_ua current_ua ripple_pct ripple_ps

* Settling: the time from the start, and from the restart, after which the current averaged
* over each ref_clk period stays within 0.1% of its settled value. The average takes out the
* ripple, which is judged on its own.
let last = vector(2)
let from = 0
while from < 1990e-9
  let to = from + 10e-9
  meas tran period_avg avg copy from=$&from to=$&to
  if abs(period_avg - first_final) > 1e-3*first_final
    let last[0] = to
  end
  let from = to
end
let from = 3000e-9
let last[1] = 3000e-9
while from < 3990e-9
  let to = from + 10e-9
  meas tran period_avg avg copy from=$&from to=$&to
  if abs(period_avg - second_final) > 1e-3*second_final
    let last[1] = to
  end
  let from = to
end
let settle_ns = last[0]*1e9
print settle_ns
let settle_ns = (last[1] - 3000e-9)*1e9
print settle_ns
let restart_error_pct = abs(second_final - first_final)/first_final*100
print restart_error_pct
.endc

.end

* slicer_offset: rx_slicer offset on a slow input ramp, and clk-to-q

.param period=1.25n tlead=5n tramp=37.5n
.param cm=0.4 ramp_mv=30 pattern_mv=0 trim_mv=0

* supplies
Vdd vdd 0 {vdd}
Vdd_dut vdd_dut 0 {vdd}

* 800 MHz clock through a CMOS buffer
Vclk clk_src 0 PULSE(0 {vdd} {period/2} 80p 80p {period/2-80p} {period})
Rclk clk_src clk_in 50
XMb1p clk_mid clk_in vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMb1n clk_mid clk_in 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMb2p clk clk_mid vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=0.15 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMb2n clk clk_mid 0 0 sky130_fd_pr__nfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58

* divider input on the same clock
XMdivp div_out clk vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdivn div_out clk 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cclk clk 0 5f $ wire estimate, buffer to slicer and divider

* input ramp and pattern around the common mode
* Each leg carries half of the differential value, so inp - inn equals ramp + pattern + trim.
Vcm cm 0 {cm}
Vrampp ramp_p cm PWL(0 {(trim_mv-ramp_mv)/2000} {tlead} {(trim_mv-ramp_mv)/2000} {tlead+tramp} {(trim_mv+ramp_mv)/2000})
Vrampn cm ramp_n PWL(0 {(trim_mv-ramp_mv)/2000} {tlead} {(trim_mv-ramp_mv)/2000} {tlead+tramp} {(trim_mv+ramp_mv)/2000})
Vpatp src_p ramp_p PULSE({-pattern_mv/2000} {pattern_mv/2000} {period} 100p 100p {period-100p} {2*period})
Vpatn ramp_n src_n PULSE({-pattern_mv/2000} {pattern_mv/2000} {period} 100p 100p {period-100p} {2*period})

* CTLE output resistance
Rinp src_p inp 400
Rinn src_n inn 400

Xdut inp inn clk q qb vdd_dut 0 rx_slicer

* demultiplexer input on q, about 10 fF
XMdm1p dm1 q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdm1n dm1 q 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMdm2p dm2 q vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=0.15 nf=1 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMdm2n dm2 q 0 0 sky130_fd_pr__nfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
Cq q 0 5f $ wire estimate, slicer to demultiplexer

.control
save v(vdd) v(clk) v(q) v(inp) v(inn) v(src_p) v(src_n) i(vdd_dut)

* .control cannot read .param values, so keep these equal to the parameters.
let period = 1.25e-9
let lead = 5e-9

* Offset from two ramps. The coarse one crosses the whole 60 mV span at 2 mV a clock, and the fine one
* crosses 5 mV around the coarse result at 0.5 mV a clock. The fine ramp is centred on a whole multiple
* of 0.5 mV, so its samples fall on the same input levels as those of a single slow ramp over the span.
* The coarse pass takes a 50 ps step bound because the fine pass sets the figure. A 20 ps bound on the fine
* pass moved two of 30 samples by one step, and 10 ps matched the 5 ps of a single ramp. Each tran starts a
* new plot, so results are carried across in variables.
let ramp_time = 37.5e-9
let bound = 50e-12
let pass = 0
while pass < 2
  let tstop = lead + ramp_time + 2*period
  tran 2p $&tstop 0 $&bound
  let half = v(vdd)[0]/2
  meas tran tclk0 when v(clk)=$&half rise=1
  meas tran tflip when v(q)=$&half rise=1 td=$&lead

  * midpoint of the last low and first high sample
  let tsample = tclk0 + floor((tflip - tclk0)/period)*period
  meas tran vp1 find v(src_p) at=$&tsample
  meas tran vn1 find v(src_n) at=$&tsample
  let tbefore = tsample - period
  meas tran vp0 find v(src_p) at=$&tbefore
  meas tran vn0 find v(src_n) at=$&tbefore
  let offset = 500*(vp1 - vn1 + vp0 - vn0)
  set offset = "$&offset"

  if pass = 0
    let centre = 0.5*floor(2*offset + 0.5)
    set centre = "$&centre"
    let ramp_time = 12.5e-9
    let bound = 10e-12
    alterparam tramp=12.5n
    alterparam ramp_mv=2.5
    alterparam trim_mv=$centre
    reset
  end
  let pass = pass + 1
end

* A flip at either end of the fine ramp means the coarse result was off by more than the fine span, so
* the figure is withheld.
let miss = abs($offset - $centre)
if miss < 2.3
  echo "offset_mv = $offset"
else
  echo "fine ramp missed the flip: centred on $centre mV, read $offset mV"
end

* kickback with the input held 21 mV low, away from the flip
alterparam tramp=37.5n
alterparam ramp_mv=0
alterparam trim_mv=-21
reset
tran 2p 12.5n 0 5p
let kick = v(inp) - v(src_p)
let kickdiff = v(inp) - v(inn) - v(src_p) + v(src_n)
meas tran kick_max max kick from=2.5n to=12.5n
meas tran kick_min min kick from=2.5n to=12.5n
meas tran kickd_max max kickdiff from=2.5n to=12.5n
meas tran kickd_min min kickdiff from=2.5n to=12.5n
let kickback = 1000*abs(kick_min)
if kick_max > -kick_min
  let kickback = 1000*kick_max
end
let kickback_diff = 1000*abs(kickd_min)
if kickd_max > -kickd_min
  let kickback_diff = 1000*kickd_max
end
echo "kickback_mv = $&kickback"
echo "kickback_diff_mv = $&kickback_diff"

* 10 mV either side of the sample's own offset
alterparam pattern_mv=10
alterparam trim_mv=$offset
reset
tran 1p 11n 0 5p
let half = v(vdd)[0]/2
meas tran tcq_rise trig v(clk) val=$&half rise=1 td=4.2n targ v(q) val=$&half rise=1 td=4.2n
meas tran tcq_fall trig v(clk) val=$&half rise=1 td=5.45n targ v(q) val=$&half fall=1 td=5.45n
let rise_ps = 1e12*tcq_rise
let fall_ps = 1e12*tcq_fall
let worst_ps = rise_ps
if fall_ps > rise_ps
  let worst_ps = fall_ps
end
echo "clk_to_q_rise_ps = $&rise_ps"
echo "clk_to_q_fall_ps = $&fall_ps"
echo "clk_to_q_ps = $&worst_ps"
meas tran idd avg i(vdd_dut) from=2.5n to=10n
let current = -1e6*idd
echo "slicer_current_ua = $&current"

* 5 mV either side, the case the slow corner must resolve in half a period
alterparam pattern_mv=5
reset
tran 1p 11n 0 5p
let half = v(vdd)[0]/2
meas tran tcq5_rise trig v(clk) val=$&half rise=1 td=4.2n targ v(q) val=$&half rise=1 td=4.2n
meas tran tcq5_fall trig v(clk) val=$&half rise=1 td=5.45n targ v(q) val=$&half fall=1 td=5.45n
let worst5_ps = 1e12*tcq5_rise
if tcq5_fall > tcq5_rise
  let worst5_ps = 1e12*tcq5_fall
end
echo "clk_to_q_5mv_ps = $&worst5_ps"
.endc

.end

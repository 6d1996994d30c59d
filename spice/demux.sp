* demux: divider and demultiplexer framing two isolated BL16 bursts

.subckt clock_buffer in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=3 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.68 L=0.15 m=2 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=1.68 L=0.15 m=6 ad=0.4872 as=0.4872 pd=3.94 ps=3.94
.ends

.subckt data_buffer in out vdd vss
XM1 mid in vss vss sky130_fd_pr__nfet_01v8 W=0.64 L=0.15 ad=0.1856 as=0.1856 pd=1.86 ps=1.86
XM2 mid in vdd vdd sky130_fd_pr__pfet_01v8 W=1.28 L=0.15 ad=0.3712 as=0.3712 pd=3.14 ps=3.14
XM3 out mid vss vss sky130_fd_pr__nfet_01v8 W=1.26 L=0.15 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
XM4 out mid vdd vdd sky130_fd_pr__pfet_01v8 W=1.26 L=0.15 m=2 ad=0.3654 as=0.3654 pd=3.1 ps=3.1
.ends

Vsupply vdd 0 {vdd}
Vbench vbench 0 {vdd}

* strobe clocks, edge -4 at 6 ns and at 32 ns, idle low around the bursts
Vclk clk_source 0 pwl(
+ 0 0 5.97n 0 6.03n {vdd} 6.595n {vdd} 6.655n 0 7.22n 0 7.28n {vdd}
+ 7.845n {vdd} 7.905n 0 8.47n 0 8.53n {vdd} 9.095n {vdd} 9.155n 0 9.72n 0 9.78n {vdd}
+ 10.345n {vdd} 10.405n 0 10.97n 0 11.03n {vdd} 11.595n {vdd} 11.655n 0 12.22n 0 12.28n {vdd}
+ 12.845n {vdd} 12.905n 0 13.47n 0 13.53n {vdd} 14.095n {vdd} 14.155n 0 14.72n 0 14.78n {vdd}
+ 15.345n {vdd} 15.405n 0 15.97n 0 16.03n {vdd} 16.595n {vdd} 16.655n 0 17.22n 0 17.28n {vdd}
+ 17.845n {vdd} 17.905n 0 18.47n 0 18.53n {vdd} 19.095n {vdd} 19.155n 0 31.97n 0 32.03n {vdd}
+ 32.595n {vdd} 32.655n 0 33.22n 0 33.28n {vdd} 33.845n {vdd} 33.905n 0 34.47n 0 34.53n {vdd}
+ 35.095n {vdd} 35.155n 0 35.72n 0 35.78n {vdd} 36.345n {vdd} 36.405n 0 36.97n 0 37.03n {vdd}
+ 37.595n {vdd} 37.655n 0 38.22n 0 38.28n {vdd} 38.845n {vdd} 38.905n 0 39.47n 0 39.53n {vdd}
+ 40.095n {vdd} 40.155n 0 40.72n 0 40.78n {vdd} 41.345n {vdd} 41.405n 0 41.97n 0 42.03n {vdd}
+ 42.595n {vdd} 42.655n 0 43.22n 0 43.28n {vdd} 43.845n {vdd} 43.905n 0 44.47n 0 44.53n {vdd}
+ 45.095n {vdd} 45.155n 0 )
Rclk clk_source clk_drive 50
Xclk clk_drive clk vbench 0 clock_buffer
Vclkb clkb_source 0 pwl(
+ 0 {vdd} 5.97n {vdd} 6.03n 0 6.595n 0 6.655n {vdd} 7.22n {vdd} 7.28n 0
+ 7.845n 0 7.905n {vdd} 8.47n {vdd} 8.53n 0 9.095n 0 9.155n {vdd} 9.72n {vdd} 9.78n 0
+ 10.345n 0 10.405n {vdd} 10.97n {vdd} 11.03n 0 11.595n 0 11.655n {vdd} 12.22n {vdd} 12.28n 0
+ 12.845n 0 12.905n {vdd} 13.47n {vdd} 13.53n 0 14.095n 0 14.155n {vdd} 14.72n {vdd} 14.78n 0
+ 15.345n 0 15.405n {vdd} 15.97n {vdd} 16.03n 0 16.595n 0 16.655n {vdd} 17.22n {vdd} 17.28n 0
+ 17.845n 0 17.905n {vdd} 18.47n {vdd} 18.53n 0 19.095n 0 19.155n {vdd} 31.97n {vdd} 32.03n 0
+ 32.595n 0 32.655n {vdd} 33.22n {vdd} 33.28n 0 33.845n 0 33.905n {vdd} 34.47n {vdd} 34.53n 0
+ 35.095n 0 35.155n {vdd} 35.72n {vdd} 35.78n 0 36.345n 0 36.405n {vdd} 36.97n {vdd} 37.03n 0
+ 37.595n 0 37.655n {vdd} 38.22n {vdd} 38.28n 0 38.845n 0 38.905n {vdd} 39.47n {vdd} 39.53n 0
+ 40.095n 0 40.155n {vdd} 40.72n {vdd} 40.78n 0 41.345n 0 41.405n {vdd} 41.97n {vdd} 42.03n 0
+ 42.595n 0 42.655n {vdd} 43.22n {vdd} 43.28n 0 43.845n 0 43.905n {vdd} 44.47n {vdd} 44.53n 0
+ 45.095n 0 45.155n {vdd} )
Rclkb clkb_source clkb_drive 50
Xclkb clkb_drive clkb vbench 0 clock_buffer

* slicer outputs
* PRBS7 (x^7 + x^6 + 1, all-ones seed) from bit 36, one sample for each edge from -4 to 17.
* The sources switch 264 ps after the clock sources, which puts d_even and d_odd 250 ps
* after clk at the pins.
Veven even_source 0 pwl(
+ 0 0 6.234n 0 6.294n {vdd} 7.484n {vdd} 7.544n 0 8.734n 0 8.794n {vdd}
+ 13.734n {vdd} 13.794n 0 14.984n 0 15.044n {vdd} 17.484n {vdd} 17.544n 0 33.484n 0 33.544n {vdd}
+ 35.984n {vdd} 36.044n 0 37.234n 0 37.294n {vdd} 38.484n {vdd} 38.544n 0 40.984n 0 41.044n {vdd}
+ 42.234n {vdd} 42.294n 0 43.484n 0 43.544n {vdd} )
Reven even_source even_drive 50
Xeven even_drive d_even vbench 0 data_buffer
Vodd odd_source 0 pwl(
+ 0 0 6.859n 0 6.919n {vdd} 8.109n {vdd} 8.169n 0 9.359n 0 9.419n {vdd}
+ 10.609n {vdd} 10.669n 0 14.359n 0 14.419n {vdd} 19.359n {vdd} 19.419n 0 34.109n 0 34.169n {vdd}
+ 35.359n {vdd} 35.419n 0 39.109n 0 39.169n {vdd} 40.359n {vdd} 40.419n 0 41.609n 0 41.669n {vdd}
+ 44.109n {vdd} 44.169n 0 )
Rodd odd_source odd_drive 50
Xodd odd_drive d_odd vbench 0 data_buffer

* gate open and clear from the logic
* Clear is pulsed before each arm, and the gate closes 5.9 ns after the postamble.
Vrst rst_source 0 pwl(0 0 3n 0 3.1n {vdd} 25n {vdd} 25.1n 0 29n 0 29.1n {vdd} 51n {vdd} 51.1n 0)
Rrst rst_source rst_n 200
Vclr clr_source 0 pwl(0 0 1n 0 1.1n {vdd} 2n {vdd} 2.1n 0 27n 0 27.1n {vdd} 28n {vdd} 28.1n 0)
Rclr clr_source clr 200

Xdivider clk rst_n clr div2 div2b div4 div4b vdd 0 rx_clkdiv
Xdemux d_even d_odd clk clkb div2 div2b div4 div4b q7 q6 q5 q4 q3 q2 q1 q0 wclk vdd 0 rx_demux

* slicer clock inputs and wires
Cslicer_a clk 0 20f
Cwire_clk clk 0 25f
Cslicer_b clkb 0 20f
Cwire_clkb clkb 0 25f
Cwire_even d_even 0 10f
Cwire_odd d_odd 0 10f
Cwire_div2 div2 0 5f
Cwire_div2b div2b 0 5f
Cwire_div4 div4 0 5f
Cwire_div4b div4b 0 5f

* FIFO inputs
Clogic_wclk wclk 0 20f
Cwire_wclk wclk 0 20f
Cfifo0 q0 0 10f
Cfifo1 q1 0 10f
Cfifo2 q2 0 10f
Cfifo3 q3 0 10f
Cfifo4 q4 0 10f
Cfifo5 q5 0 10f
Cfifo6 q6 0 10f
Cfifo7 q7 0 10f

.save v(vdd) v(clk) v(d_even) v(d_odd) v(wclk) v(q0) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) i(Vsupply)

.control
* The step is bounded at 5 ps and linearize puts the points on the 1 ps grid that the searches
* read. A 1 ps step cost 5 CPU minutes at tt, and a 20 ps bound moved wclk_delay_ps by 3 ps.
tran 1p 54n 0 5p
linearize
let step = time[1] - time[0]
let tend = time[length(time) - 1]
* Masked samples get a time far past the run, so vecmin and vecmax find the first or last
* sample that meets a condition.
let far = 1
let th = 0.5*v(vdd)[0]

* data launch against the first clk edges, at the pins
let clk_high = v(clk) gt th
let clk_rise = vecmin(time + far*(1 - clk_high))
let clk_fall = vecmin(time + far*(time lt clk_rise) + far*clk_high)
let even_change = vecmin(time + far*(v(d_even) le th))
let odd_change = vecmin(time + far*(v(d_odd) le th))
let even_delay_ps = (even_change - clk_rise)*1e12
let odd_delay_ps = (odd_change - clk_fall)*1e12
echo even_delay_ps = $&even_delay_ps
echo odd_delay_ps = $&odd_delay_ps

* supply current over the first burst and in the idle gap after it
let burst = (time ge 6n)*(time lt 19.75n)
let idle = (time ge 21n)*(time lt 24n)
let idd_burst_ua = -1e6*mean(vsupply#branch*burst)/mean(burst)
let idd_idle_ua = -1e6*mean(vsupply#branch*idle)/mean(idle)
echo idd_burst_ua = $&idd_burst_ua
echo idd_idle_ua = $&idd_idle_ua

* write edges
let wclk_high = v(wclk) gt th
let points = length(time)
let rises = (wclk_high[1,points-1] - wclk_high[0,points-2]) gt 0.5
let groups = floor(mean(rises)*length(rises) + 0.5)
echo groups_written = $&groups

* stable time of q around every write edge
let writes = vector(groups + 1)
let setup = far
let hold = far
let after = 0
let k = 0
while k < groups
  let low = vecmin(time + far*(time lt after) + far*wclk_high)
  let tw = vecmin(time + far*(time lt low) + far*(1 - wclk_high))
  let writes[k] = tw
  let index = floor(tw/step + 0.5)
  foreach out q0 q1 q2 q3 q4 q5 q6 q7
    let level = v($out) gt th
    let change = vecmin(time + far*(time le tw) + far*(level eq level[index]))
    let before = vecmax(time*(time lt tw)*(level ne level[index]))
    if change gt tend
      let change = tend
    end
    if change - tw lt hold
      let hold = change - tw
    end
    if tw - before lt setup
      let setup = tw - before
    end
  end
  let after = tw
  let k = k + 1
end
let clk_before = vecmax(time*(time lt writes[0])*(1 - clk_high))
let wclk_delay_ps = (writes[0] - clk_before - step)*1e12
echo wclk_delay_ps = $&wclk_delay_ps
if groups lt 1
  let hold = 0
  let setup = 0
end
let hold_ns = hold*1e9
let setup_ps = setup*1e12
echo hold_ns = $&hold_ns
echo setup_ps = $&setup_ps

* burst bits at write edges 8 and 16 of each burst
* edges holds the source times of those edges, and wclk must follow within a clock period.
compose bits values 1 1 1 0 1 0 1 0 0 1 1 1 1 1 0 1 1 0 0 0 1 0 0 1 0 0 1 1 0 1 1 0
compose edges values 13.5n 18.5n 39.5n 44.5n
let missed = 0
let g = 0
while g < 4
  let tw = far
  let k = 0
  while k < groups
    if writes[k] gt edges[g]
      if writes[k] lt edges[g] + 1.25n
        let tw = writes[k]
      end
    end
    let k = k + 1
  end
  if tw ge far
    let missed = missed + 8
  else
    let index = floor(tw/step + 0.5)
    foreach position 0 1 2 3 4 5 6 7
      let level = v(q$position) gt th
      let expected = bits[8*g + $position]
      if level[index] ne expected
        let missed = missed + 1
      end
    end
  end
  let g = g + 1
end
echo bits_missed = $&missed
.endc

.end

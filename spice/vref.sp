* vref: VREF ladder transfer, step uniformity, supply current, settling and kickback

Vsupply vdd 0 {vdd}
Vground vss 0 0

* Codes from the logic, a stepped source for the transient in series with a static one for the sweep.
* The steps are 0 to 63 at 100 ns, back to 0 at 1.6 us, 0 to 31 at 2.6 us and 31 to 32 at 3.4 us.
Vstep5 code5_step 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 3.4u 0 3.4001u {vdd})
Vstep4 code4_step 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 3.4u {vdd} 3.4001u 0)
Vstep3 code3_step 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 3.4u {vdd} 3.4001u 0)
Vstep2 code2_step 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 3.4u {vdd} 3.4001u 0)
Vstep1 code1_step 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 3.4u {vdd} 3.4001u 0)
Vstep0 code0_step 0 pwl(0 0 100n 0 100.1n {vdd} 1.6u {vdd} 1.6001u 0 2.6u 0 2.6001u {vdd} 3.4u {vdd} 3.4001u 0)
Vstatic5 code5_src code5_step 0
Vstatic4 code4_src code4_step 0
Vstatic3 code3_src code3_step 0
Vstatic2 code2_src code2_step 0
Vstatic1 code1_src code1_step 0
Vstatic0 code0_src code0_step 0
Rcode5 code5_src code5 500
Rcode4 code4_src code4 500
Rcode3 code3_src code3 500
Rcode2 code2_src code2 500
Rcode1 code1_src code1 500
Rcode0 code0_src code0 500

Xvref code5 code4 code3 code2 code1 code0 vref vdd vss rx_vref

* the byte's eight DQ CTLEs and their bias, on a supply of their own
Vload_supply load_vdd 0 {vdd}
Vbias_en bias_en 0 {vdd}
* logic's free-running 100 MHz clock, 200 ohm like the other logic outputs
Vref_clk ref_clk_src 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
Rref_clk ref_clk_src ref_clk 200
Xbias bias_en ref_clk vbp_ctle vbn_dly vbp_dly load_vdd vss rx_bias

* DQ idles low, then all eight bits toggle together from 4 us (40 ohm driver into 40 ohm termination)
Vdq dq_src 0 pwl(0 0 4u 0 4.00005u 0.36 4.0025u 0.36 4.00255u 0 4.00315u 0 4.0032u 0.36 4.0038u 0.36
+ 4.00385u 0 4.00445u 0 4.0045u 0.36 4.0051u 0.36 4.00515u 0 4.01u 0 4.01005u 0.36)
Rdq dq_src dq 20
Xctle1 dq vref out1p out1n vbp_ctle load_vdd vss rx_ctle
Xctle2 dq vref out2p out2n vbp_ctle load_vdd vss rx_ctle
Xctle3 dq vref out3p out3n vbp_ctle load_vdd vss rx_ctle
Xctle4 dq vref out4p out4n vbp_ctle load_vdd vss rx_ctle
Xctle5 dq vref out5p out5n vbp_ctle load_vdd vss rx_ctle
Xctle6 dq vref out6p out6n vbp_ctle load_vdd vss rx_ctle
Xctle7 dq vref out7p out7n vbp_ctle load_vdd vss rx_ctle
Xctle8 dq vref out8p out8n vbp_ctle load_vdd vss rx_ctle

.control

* every code at dc
op
setplot const
let supply = op1.v(vdd)
let vref_mv = vector(64)
let idd_ua = 0
let code = 0
while code < 64
  let bit5 = floor(code/32)
  let bit4 = floor(code/16) - 2*floor(code/32)
  let bit3 = floor(code/8) - 2*floor(code/16)
  let bit2 = floor(code/4) - 2*floor(code/8)
  let bit1 = floor(code/2) - 2*floor(code/4)
  let bit0 = code - 2*floor(code/2)
  let level5 = bit5*supply
  let level4 = bit4*supply
  let level3 = bit3*supply
  let level2 = bit2*supply
  let level1 = bit1*supply
  let level0 = bit0*supply
  alter Vstatic5 dc = $&level5
  alter Vstatic4 dc = $&level4
  alter Vstatic3 dc = $&level3
  alter Vstatic2 dc = $&level2
  alter Vstatic1 dc = $&level1
  alter Vstatic0 dc = $&level0
  op
  let const.vref_mv[code] = 1000*v(vref)
  if code = 32
    let const.idd_ua = -1e6*i(Vsupply)
  end
  let code = code + 1
end
setplot const

let vref_code0_mv = vref_mv[0]
let vref_code32_mv = vref_mv[32]
let vref_code63_mv = vref_mv[63]
let mean_step_mv = (vref_code63_mv - vref_code0_mv)/63
let steps = vector(63)
let index = 0
while index < 63
  let steps[index] = vref_mv[index + 1] - vref_mv[index]
  let index = index + 1
end
let dnl_max_lsb = vecmax(abs(steps - mean_step_mv))/mean_step_mv
echo "vref_code0_mv = $&vref_code0_mv"
echo "vref_code32_mv = $&vref_code32_mv"
echo "vref_code63_mv = $&vref_code63_mv"
echo "dnl_max_lsb = $&dnl_max_lsb"
echo "idd_ua = $&idd_ua"

* code steps, then kickback
alter Vstatic5 dc = 0
alter Vstatic4 dc = 0
alter Vstatic3 dc = 0
alter Vstatic2 dc = 0
alter Vstatic1 dc = 0
alter Vstatic0 dc = 0
let band_rise = (vref_code63_mv - mean_step_mv/2)/1000
let band_fall = (vref_code0_mv + mean_step_mv/2)/1000
let band_step = (vref_code32_mv - mean_step_mv/2)/1000
tran 1n 4.012u
meas tran rise_done when v(vref)=$&band_rise cross=last from=100n to=1.6u
meas tran fall_done when v(vref)=$&band_fall cross=last from=1.6u to=2.6u
meas tran step_done when v(vref)=$&band_step cross=last from=3.4u to=4u
meas tran kick_high max v(vref) from=4u to=4.012u
meas tran kick_low min v(vref) from=4u to=4.012u
let settle_rise_ns = (rise_done - 100.05e-9)*1e9
let settle_fall_ns = (fall_done - 1.60005e-6)*1e9
let settle_ns = settle_rise_ns
if settle_fall_ns > settle_rise_ns
  let settle_ns = settle_fall_ns
end
let settle_step_ns = (step_done - 3.40005e-6)*1e9
let kick_mv = 1000*(kick_high - kick_low)
echo "settle_ns = $&settle_ns"
echo "settle_step_ns = $&settle_step_ns"
echo "kick_mv = $&kick_mv"
.endc

.end

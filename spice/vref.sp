* vref: VREF ladder, settling after a code change, and the kick that a byte of driven CTLE inputs leaves on each bit's VREF
.include ../analog/rx_dq_front.spice

.param code_from=0 code_to=0 step_at=20n data_start=1 byte_powered=0
.options klu

Vsupply vdd 0 {vdd}
Vground vss 0 0

* Codes from the logic. One code value, swept for the ladder's transfer and stepped in the transient, is split
* into six bit levels.
Vcode code 0 pwl(0 {code_from} {step_at} {code_from} {step_at+0.1n} {code_to})
Bcode5 code5_src 0 V = {vdd}*(floor((v(code)+0.5)/32) - 2*floor((v(code)+0.5)/64))
Bcode4 code4_src 0 V = {vdd}*(floor((v(code)+0.5)/16) - 2*floor((v(code)+0.5)/32))
Bcode3 code3_src 0 V = {vdd}*(floor((v(code)+0.5)/8) - 2*floor((v(code)+0.5)/16))
Bcode2 code2_src 0 V = {vdd}*(floor((v(code)+0.5)/4) - 2*floor((v(code)+0.5)/8))
Bcode1 code1_src 0 V = {vdd}*(floor((v(code)+0.5)/2) - 2*floor((v(code)+0.5)/4))
Bcode0 code0_src 0 V = {vdd}*(floor((v(code)+0.5)/1) - 2*floor((v(code)+0.5)/2))
Rcode5 code5_src code5 500
Rcode4 code4_src code4 500
Rcode3 code3_src code3 500
Rcode2 code2_src code2 500
Rcode1 code1_src code1 500
Rcode0 code0_src code0 500

Xvref code5 code4 code3 code2 code1 code0 vref vdd vss rx_vref
Cw_vref vref vss 40f

* the byte's eight DQ fronts and their bias, on a supply of their own
* The byte stays unpowered for the dc sweep. Its fronts draw no dc current from vref, and at ff and -40 C
* their on devices that carry no current sent every code to gmin stepping.
Vload_supply load_vdd 0 {vdd*byte_powered}
Vbias_en bias_en 0 {vdd*byte_powered}
* ref_clk held low: only the CTLE bias is used here, and a running clock would cost the long settling runs
* about a thousand edges each
Vref_clk ref_clk_src 0 0
Rref_clk ref_clk_src ref_clk 200
Xbias bias_en ref_clk vbp_ctle vbn_dly vbp_dly load_vdd vss rx_bias

* Eight PRBS7 streams from one generator. Each bit takes a sum of LFSR stages, which is the same
* sequence shifted by 0, 16, 30, 44, 59, 75, 88 and 105 bits, so no two bits run in step.
* The bit clock falls with the slicer clocks, and the first stream's gate is 1 ps slower than the others so
* that all eight drivers switch together. Every separate breakpoint cost the step control several points a bit.
Vbit bit_clock 0 pulse(0 1 {data_start} 10p 50p 365p 625p)
Vseed seed 0 pwl(0 1 0.5n 1 0.51n 0)
Venable enable_level 0 pwl(0 0 {data_start+10p} 0 {data_start+20p} 1)
Abridge [bit_clock seed enable_level] [clock preset enable] to_logic
Astage1 feedback clock preset null lfsr1 lfsr1_b stage
Astage2 lfsr1 clock preset null lfsr2 lfsr2_b stage
Astage3 lfsr2 clock preset null lfsr3 lfsr3_b stage
Astage4 lfsr3 clock preset null lfsr4 lfsr4_b stage
Astage5 lfsr4 clock preset null lfsr5 lfsr5_b stage
Astage6 lfsr5 clock preset null lfsr6 lfsr6_b stage
Astage7 lfsr6 clock preset null lfsr7 lfsr7_b stage
Atap [lfsr6 lfsr7] feedback sum
Asum1 [lfsr7 enable] data1 both_late
Asum2 [lfsr3 lfsr5] shifted2 sum
Asum3 [lfsr1 lfsr5] shifted3 sum
Asum4 [lfsr1 lfsr3 lfsr6] shifted4 sum
Asum5 [lfsr2 lfsr3 lfsr4] shifted5 sum
Asum6 [lfsr1 lfsr2 lfsr4 lfsr6] shifted6 sum
Asum7 [lfsr1 lfsr2 lfsr6] shifted7 sum
Asum8 [lfsr1 lfsr2 lfsr3 lfsr6] shifted8 sum
Agate2 [shifted2 enable] data2 both
Agate3 [shifted3 enable] data3 both
Agate4 [shifted4 enable] data4 both
Agate5 [shifted5 enable] data5 both
Agate6 [shifted6 enable] data6 both
Agate7 [shifted7 enable] data7 both
Agate8 [shifted8 enable] data8 both
Adrive [data1 data2 data3 data4 data5 data6 data7 data8] [drive1 drive2 drive3 drive4 drive5 drive6 drive7 drive8]
+ to_volts
.model to_logic adc_bridge(in_low=0.5 in_high=0.5 rise_delay=1p fall_delay=1p)
.model stage d_dff(clk_delay=10p set_delay=10p reset_delay=10p rise_delay=1p fall_delay=1p)
.model sum d_xor(rise_delay=1p fall_delay=1p)
.model both d_and(rise_delay=1p fall_delay=1p)
.model both_late d_and(rise_delay=2p fall_delay=2p)
* DRAM drivers from VDDQ, 150 ps edges as after the channel
.model to_volts dac_bridge(out_low=0 out_high={vddq} t_rise=150p t_fall=150p)

* slicer clocks, both edges at the bit centres, clk low and clkb high while idle
Vclk clk_src 0 pulse(0 {vdd} {data_start+375p} 50p 50p 575p 1.25n)
Vclkb clkb_src 0 pulse({vdd*byte_powered} 0 {data_start+375p} 50p 50p 575p 1.25n)
Rclk clk_src clk 200
Rclkb clkb_src clkb 200

* pads, each 40 ohm from its driver into the termination
Rdrive1 drive1 dq1 40
Rdrive2 drive2 dq2 40
Rdrive3 drive3 dq3 40
Rdrive4 drive4 dq4 40
Rdrive5 drive5 dq5 40
Rdrive6 drive6 dq6 40
Rdrive7 drive7 dq7 40
Rdrive8 drive8 dq8 40
Cpad1 dq1 vss 200f
Cpad2 dq2 vss 200f
Cpad3 dq3 vss 200f
Cpad4 dq4 vss 200f
Cpad5 dq5 vss 200f
Cpad6 dq6 vss 200f
Cpad7 dq7 vss 200f
Cpad8 dq8 vss 200f
Xterm1 dq1 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm2 dq2 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm3 dq3 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm4 dq4 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm5 dq5 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm6 dq6 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm7 dq7 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term
Xterm8 dq8 load_vdd load_vdd load_vdd load_vdd load_vdd load_vdd vss rx_term

Xfront1 dq1 vref clk clkb vbp_ctle d_even1 d_odd1 load_vdd vss rx_dq_front
Xfront2 dq2 vref clk clkb vbp_ctle d_even2 d_odd2 load_vdd vss rx_dq_front
Xfront3 dq3 vref clk clkb vbp_ctle d_even3 d_odd3 load_vdd vss rx_dq_front
Xfront4 dq4 vref clk clkb vbp_ctle d_even4 d_odd4 load_vdd vss rx_dq_front
Xfront5 dq5 vref clk clkb vbp_ctle d_even5 d_odd5 load_vdd vss rx_dq_front
Xfront6 dq6 vref clk clkb vbp_ctle d_even6 d_odd6 load_vdd vss rx_dq_front
Xfront7 dq7 vref clk clkb vbp_ctle d_even7 d_odd7 load_vdd vss rx_dq_front
Xfront8 dq8 vref clk clkb vbp_ctle d_even8 d_odd8 load_vdd vss rx_dq_front

.control

* The PRBS gates would drop trtol to 1 for the whole circuit. A trtol of 7 moved no figure by more than 1%
* against 1 and needs half the time points. A trtol of 14 moved the kick by up to 1% against 7 at every corner
* and saves about a quarter of the points.
set xtrtol=14

* every code at dc
dc Vcode 0 63 1
let vref_mv = 1000*v(vref)
let idd_ua = -1e6*i(Vsupply)[32]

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

* Code steps, each from a settled code, with the byte idle: the DQ inputs low, clk low and clkb high. Settling
* is read on one bit's filtered VREF, which is what its CTLE compares against. Each reset starts a new plot,
* so levels and times are carried across in variables.
let band_rise = (vref_code63_mv - mean_step_mv/2)/1000
let band_fall = (vref_code0_mv + mean_step_mv/2)/1000
let band_step = (vref_code32_mv - mean_step_mv/2)/1000
set band_rise = $&band_rise
set band_fall = $&band_fall
set band_step = $&band_step
set mean_step = $&mean_step_mv
alterparam byte_powered = 1
alterparam code_from = 0
alterparam code_to = 63
reset
* The settling runs leave the step to the truncation error up to 20 ns, which moved their crossings by
* less than 1 ns against a 5 ns step.
save v(xfront1.vref_filtered)
tran 5n 2.52u 0 20n
meas tran rise_done when v(xfront1.vref_filtered)=$band_rise cross=last from=20n to=2.52u
let settle_rise_ns = (rise_done - 20.05e-9)*1e9
set settle_rise = $&settle_rise_ns

alterparam code_from = 63
alterparam code_to = 0
reset
save v(xfront1.vref_filtered)
tran 5n 1.52u 0 20n
meas tran fall_done when v(xfront1.vref_filtered)=$band_fall cross=last from=20n to=1.52u
let settle_fall_ns = (fall_done - 20.05e-9)*1e9
set settle_fall = $&settle_fall_ns

alterparam code_from = 31
alterparam code_to = 32
reset
save v(xfront1.vref_filtered)
tran 5n 0.52u 0 20n
meas tran step_done when v(xfront1.vref_filtered)=$band_step cross=last from=20n to=0.52u

let settle_ns = $settle_rise
if $settle_fall > settle_ns
  let settle_ns = $settle_fall
end
let settle_step_ns = (step_done - 20.05e-9)*1e9
echo "settle_ns = $&settle_ns"
echo "settle_step_ns = $&settle_step_ns"

* Kick at code 32: the byte idles for 20 ns, then every bit runs its own PRBS7 for 136 bits. Each bit's
* VREF is read at the clock edges, which fall at the bit centres, against its own level at 20 ns
* (point 800 of the 25 ps grid). The step is left to the truncation error, since the slicers' regeneration
* sets it during the burst and a 25 ps limit only costs points in the idle lead.
alterparam code_from = 32
alterparam code_to = 32
alterparam data_start = 20n
reset
save v(vref) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(xfront1.vref_filtered) v(xfront2.vref_filtered) v(xfront3.vref_filtered) v(xfront4.vref_filtered) v(xfront5.vref_filtered) v(xfront6.vref_filtered) v(xfront7.vref_filtered) v(xfront8.vref_filtered)
tran 25p 105n 0 200p
linearize v(vref) v(dq1) v(dq2) v(dq3) v(dq4) v(dq5) v(dq6) v(dq7) v(dq8) v(xfront1.vref_filtered) v(xfront2.vref_filtered) v(xfront3.vref_filtered) v(xfront4.vref_filtered) v(xfront5.vref_filtered) v(xfront6.vref_filtered) v(xfront7.vref_filtered) v(xfront8.vref_filtered)
let first = 20.4e-9
let position = (time - first) / 625e-12
let instants = (abs(position - floor(position + 0.5)) lt 0.01) * (time gt first - 1e-12)
let quiet = 800
let filtered1 = v(xfront1.vref_filtered)
let filtered2 = v(xfront2.vref_filtered)
let filtered3 = v(xfront3.vref_filtered)
let filtered4 = v(xfront4.vref_filtered)
let filtered5 = v(xfront5.vref_filtered)
let filtered6 = v(xfront6.vref_filtered)
let filtered7 = v(xfront7.vref_filtered)
let filtered8 = v(xfront8.vref_filtered)
let pad1 = v(dq1)
let pad2 = v(dq2)
let pad3 = v(dq3)
let pad4 = v(dq4)
let pad5 = v(dq5)
let pad6 = v(dq6)
let pad7 = v(dq7)
let pad8 = v(dq8)
let instant_count = mean(instants)*length(instants)
let kick = 0
let kick_pp = 0
let ones_least = 1
let ones_most = 0
let bit = 1
while bit < 9
  let ones = mean((pad$&bit gt 0.09)*instants)*length(instants)/instant_count
  if ones < ones_least
    let ones_least = ones
  end
  if ones > ones_most
    let ones_most = ones
  end
  let level = filtered$&bit
  let deviation = (level - level[quiet]) * instants
  let worst = vecmax(abs(deviation))
  let spread = vecmax(deviation) - vecmin(deviation)
  if worst > kick
    let kick = worst
  end
  if spread > kick_pp
    let kick_pp = spread
  end
  let bit = bit + 1
end
let kick_mv = 1000*kick
let kick_steps = kick_mv/$mean_step
let kick_pp_mv = 1000*kick_pp
let shared_kick_mv = 1000*(vecmax(v(vref)) - vecmin(v(vref)))

* A kick read at the wrong instants or on idle pads would read small, so it is printed only when all 136
* instants were found and every pad carried about half ones.
if instant_count = 136 & ones_least > 0.4 & ones_most < 0.6
  echo "kick_mv = $&kick_mv"
  echo "kick_steps = $&kick_steps"
  echo "kick_pp_mv = $&kick_pp_mv"
  echo "shared_kick_mv = $&shared_kick_mv"
else
  echo "kick not read: $&instant_count instants, ones from $&ones_least to $&ones_most of them"
end
.endc

.end

* channel: DQ loss, far-end crosstalk and delay at 40 ohm ports

.include ../dram/dram_channel.spice

* The ac sources are 2 V so that the far-end voltage reads directly as S21.

* DQ through, neighbours quiet. In the transient the same source sends one 625 ps pulse, which the post
* script checks against the inverse FFT of the through response.
Vthru thru_src 0 dc 0 ac 2 pwl(0 0 1n 0 1.05n 2 1.625n 2 1.675n 0)
Rthru_src thru_src thru_in 40
Rthru_n1_src thru_n1_in 0 40
Rthru_n2_src thru_n2_in 0 40
Xthru thru_in thru_n1_in thru_n2_in thru_out thru_n1_out thru_n2_out dram_channel_dq
Rthru_load thru_out 0 40
Rthru_n1_load thru_n1_out 0 40
Rthru_n2_load thru_n2_out 0 40

* neighbour 1 driven
Vagg1 agg1_src 0 dc 0 ac 2
Ragg1_src agg1_src agg1_n1_in 40
Ragg1_dq_src agg1_dq_in 0 40
Ragg1_n2_src agg1_n2_in 0 40
Xagg1 agg1_dq_in agg1_n1_in agg1_n2_in agg1_out agg1_n1_out agg1_n2_out dram_channel_dq
Ragg1_load agg1_out 0 40
Ragg1_n1_load agg1_n1_out 0 40
Ragg1_n2_load agg1_n2_out 0 40

* neighbour 2 driven
Vagg2 agg2_src 0 dc 0 ac 2
Ragg2_src agg2_src agg2_n2_in 40
Ragg2_dq_src agg2_dq_in 0 40
Ragg2_n1_src agg2_n1_in 0 40
Xagg2 agg2_dq_in agg2_n1_in agg2_n2_in agg2_out agg2_n1_out agg2_n2_out dram_channel_dq
Ragg2_load agg2_out 0 40
Ragg2_n1_load agg2_n1_out 0 40
Ragg2_n2_load agg2_n2_out 0 40

* strobe line
Vline line_src 0 dc 0 ac 2
Rline_src line_src line_in 40
Xline line_in line_out dram_channel_line
Rline_load line_out 0 40

* step for the delay, 50 ps 10-90 edge
Vstep step_src 0 dc 0 pwl(0 0 100p 0 162.5p 0.72)
Rstep_src step_src step_in 40
Rstep_n1_src step_n1_in 0 40
Rstep_n2_src step_n2_in 0 40
Xstep step_in step_n1_in step_n2_in step_out step_n1_out step_n2_out dram_channel_dq
Rstep_load step_out 0 40
Rstep_n1_load step_n1_out 0 40
Rstep_n2_load step_n2_out 0 40

.control
* far-end voltages for the post script, which reads S21 at 800 MHz
ac dec 50 10meg 5g
set wr_singlescale
set wr_vecnames
option numdgt=7
wrdata channel.txt v(thru_out) v(agg1_out) v(agg2_out) v(line_out)

* through response on a uniform grid for the inverse FFT, 10 MHz apart
ac lin 4001 0 40g
wrdata channel_lin.txt v(thru_out)

* delay between the 50% points, the far end against its settled level
tran 1p 20n
meas tran out_final find v(step_out) at=19n
let out_half = 0.5*out_final
meas tran t_src when v(step_src)=0.36 rise=1
meas tran t_out when v(step_out)=$&out_half rise=1
let delay_ps = (t_out-t_src)*1e12
echo "delay_ps = $&delay_ps"
wrdata pulse.txt v(thru_src) v(thru_out)
.endc

.end

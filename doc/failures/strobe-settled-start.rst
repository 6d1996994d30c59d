Settled start missed the long run with the switched-capacitor reference
=======================================================================

With the switched-capacitor reference in rx_bias, the strobe bench settles the bias for 790 ns, then starts the
same burst again from ref_top, amp_out, vbn_raw, vbn_dly, vbp_dly and vbp_ctle through .ic. The short run came out
4.3 ps late at tt and 59 ps late at ss on the first pulse, and 4.1 ps and 41 ps on the steady pulses, against
0.5 ps (``signoff sim signoff/damrx.toml strobe --corner tt`` and ``--corner ss`` of 2026-12-20). With the vdd/R
reference the same check gave 0.07 ps at tt and 0.02 ps at ss.

Most of that was a clash of two starts. rx_lane now sets ref_top, amp_out, vbn_raw and vbn_dly itself through .ic,
from its parameters bias_ref_top, bias_amp_out, bias_vbn_raw and bias_vbn_dly, whose defaults are the tt values,
and the bench's own .ic on the same nodes fought them. The bench now passes the values of its settling run as
rx_lane's parameters and sets nothing else. The short runs then come out late on every pulse by a steady 0.6 ps or
so, and the start error is 0.66 ps at tt, 0.84 ps at ss and 0.38 ps at ff against 0.5 ps (``signoff sim
signoff/damrx.toml strobe`` at each corner, 2026-12-20).

A scratch pair of runs at tt (``nodes_tt.sp`` in build/work/r3) saved the bias nodes of the long run at 740, 790
and 840 ns, all at the same ref_clk phase, and of a short run started from the 790 ns values. The long run is
settled to six digits. The short run starts with the nodes that rx_lane does not set at their operating point
instead of their running values: the amplifier's reference tap (divider) 0.8 mV high, follower_gate 2.8 mV high
and amp_mirror 4.6 mV low. The reference loop, which crosses near 4 MHz, then moves ref_top by 0.1 mV and leaves
vbn_dly 81 uV low at 50 ns and still 20 uV low at 100 ns. A ref_top 0.1 mV high takes 0.016% off the packet
current, which is about the 0.6 ps seen on a 2.4 ns path.

This is open. The fix belongs to rx_lane's start rule, by also starting divider, follower_gate and amp_mirror from
the settled run, or by giving the lane about 100 ns of ref_clk before the first strobe edge.

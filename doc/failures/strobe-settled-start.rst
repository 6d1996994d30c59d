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
settled to six digits. In the short run the reference loop moves amp_out by 0.18 mV and ref_top by 0.1 mV after
the start, and vbn_dly is 81 uV low at 50 ns and still 20 uV low at 100 ns. A ref_top 0.1 mV high takes 0.016%
off the packet current, which is about the 0.6 ps seen on a 2.4 ns path.

The nodes that rx_lane does not set start at their operating point, a few millivolts off their running values
(divider 0.8 mV, follower_gate 2.8 mV, amp_mirror 4.6 mV). Starting those four from the settled run as well
(``nodes2_tt.sp``) still left vbn_dly 71 uV low at 50 ns, so they are not the cause. The switched banks are the
next suspect, since bank_a starts 7 mV off its running value and a part of a packet then lands on ref_top.

This is open. The fix belongs to rx_lane's start rule. The data support a longer ref_clk lead, since at 100 ns the
error on vbn_dly is a quarter of that at 50 ns.

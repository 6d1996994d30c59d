Settled start missed the long run with the switched-capacitor reference
=======================================================================

With the switched-capacitor reference in rx_bias, the strobe bench settles the bias for 790 ns, then starts the
same burst again from ref_top, amp_out, vbn_raw, vbn_dly, vbp_dly and vbp_ctle through .ic. The short run came out
4.3 ps late at tt and 59 ps late at ss on the first pulse, and 4.1 ps and 41 ps on the steady pulses, against
0.5 ps (``signoff sim signoff/damrx.toml strobe --corner tt`` and ``--corner ss`` of 2026-12-20). With the vdd/R
reference the same check gave 0.07 ps at tt and 0.02 ps at ss.

A steady shift of 41 ps on a 2.8 ns path is about 1.5% of ramp current, so the lane's vbn_dly is not where the long
run left it. Either the lane's bias has not settled in 790 ns under the load of the DQS line and eight deskew
lines, or a node outside the list drifts during the 50 ns lead. This is open. The next step is a long run that
saves every node of rx_bias at 790 and at 1500 ns, to see which one moves.

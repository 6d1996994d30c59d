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

The clash came back in another form once rx_lane also started the reference's two banks. The bench passed no
values for them, so every short run started bank_a 7 mV above ref_top, the offset of the tt settling run, while at
ss, -40 C and 1.71 V the settled bank_a sits 54 mV above it (1.18698 V against 1.13319 V). That lost charge is most
of the 3.07 ps that ``make crossed`` found there. The bench now passes bank_a and bank_b from its long run as well, and, as the
delay benches do, gives the long run and its compared twin the same 150 ns of ref_clk between the start of the
settled state and the first strobe edge. A twin with another lead is no longer compared.

Scratch runs of the long run with two twins gave these start errors (2026-12-20, banks passed in both):

.. list-table::
   :header-rows: 1

   * - Corner
     - Twin lead
     - Start error, ps
   * - tt
     - 150 ns
     - 0.046
   * - ss, -40 C, 1.71 V
     - 150 ns
     - 0.030
   * - ss, -40 C, 1.71 V
     - 50 ns
     - 0.413

In the same long run at ss cold vbn_dly read 0.950757 V at 640 ns and 0.950750 V from 790 ns on, so the long run
now samples the bias at 640 ns, and its burst comes 150 ns later at 790 ns.

The delay benches also run both compared runs at reltol=1e-4. The long run alone then took 28,065 time points and
962 CPU seconds at tt, against 11,294 points and 440 s at the default reltol, so the strobe bench keeps the default
in every run. Both compared runs still share the same step control.

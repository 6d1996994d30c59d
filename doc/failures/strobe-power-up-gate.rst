Gate open before the first clear
================================

In the CI run of 2026-12-20 on a clean clone, the strobe bench at tt gave no figures: its post script stopped with
"pulses in must be a non-empty list". In the run that starts with the strobe driven high, rx_dqs_gate's output
rose at 2.4 ns and fell at 4.8 ns, around the release of the driven strobe and 45 ns before the logic's first clear
and arm. The script took the first opening of the gate as the burst's, found no amplifier pulse inside that short
window, and failed. Earlier runs of the same bench had powered up with the gate closed.

Before its first clear the gate's latch may start in either state, and the logic always clears it before an arm,
so an opening before the clear is no read. The script now takes the first opening after the clear ends, and fails
if there is none. A unit test puts a gate pulse before the clear and expects the same figures, and one with no
opening after the clear must fail. On the tables of that CI run the post script then gives every strobe row met at
tt: m = 3, no pulse lost, no write-edge fault, skew room 138.5 ps and a settled start of 0.024 ps.

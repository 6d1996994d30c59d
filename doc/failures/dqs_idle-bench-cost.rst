Idle bench over its CPU budget
==============================

The idle bench's 122 runs (30 mismatch samples at tt, ss, ff and at ss, -40 C and 1.71 V, and the two nominal
runs) took 40 CPU minutes against 20 in the CI budget. Each run spent about a fifth of its time points on the delay
reference's 100 MHz clock, which the DQS amplifier does not use, and ran twelve strobe cycles where the channel's
tail settles in three.

The bench now holds ref_clk low and reads the duty cycle over four cycles from 104 ns, nine cycles in all. Single
runs of the deck at each corner went from 17 to 20 CPU seconds down to 10.5 to 12, with the margin within 0.02 mV
and the duty-cycle error within 0.25 ps. The whole bench then took 33.4 CPU minutes (``signoff sim
signoff/damrx.toml dqs_idle -j 1``, 2026-12-20), but on the shared machine at a load of 7 to 9, where the same
single runs cost about 16 s each. At the single-run figures the 122 runs come to about 22 minutes, still a little
over the budget. This stays open.

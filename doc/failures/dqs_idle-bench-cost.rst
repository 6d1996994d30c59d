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

Most of what was left is the 800 MHz strobe, whose edges ring the channel's LC ladder, so that 11 ns of clock took
about three quarters of a run's time points. In scratch runs at ss with a 1 ns step limit, the deck took 2606 time
points, and 891 with the channel replaced by a resistor. Only the nominal runs at ss and at ss, -40 C and 1.71 V carry the duty-cycle rows, so a
mismatch sample now stops at 91 ns, after the two ramps. Sample 1 at ss gives the same margin, 76.0024 mV, in the
short and the full run. The whole bench of 122 runs then took 9.6 CPU minutes (577 s user and 23 s system,
``signoff sim signoff/damrx.toml dqs_idle -j 1``, 2026-12-20, at a load of about 7), with every figure as before:
the least margin is 66.50 mV at ss and 50.26 mV at ss cold, the spread over the mean 0.126 and 0.160, and the
duty-cycle error 0.55 ps at ss and 48.61 ps at ss cold. The bench now meets its budget of 20 minutes.

A mismatch sample spends most of its time points on the 200 ps step limit, since 91 ns of slow ramps take at least
455 steps. The samples now run with a 500 ps limit and the nominal runs keep 200 ps. Single runs moved the trip
points by 0.0016 mV (ss, sample 1), 0.0013 mV (ss cold, sample 1) and 0.012 mV (ss cold, sample 21, the least
margin), and a nominal run at 500 ps would have moved the duty-cycle error by 0.08 ps, which is why those keep 200
ps. The whole bench of 122 runs took 8.1 CPU minutes (466 s user and 21 s system, ``signoff sim
signoff/damrx.toml dqs_idle -j 1``, 2026-12-21, at a load of about 8). The least margin is 72.36, 66.50 and 72.57
mV at tt, ss and ff and 50.244 mV at ss cold, against 50.256 mV with the 200 ps limit, the spread over the mean
0.126 at ss and 0.160 at ss cold, and the duty-cycle error 0.55 ps at ss and 48.61 ps at ss cold.

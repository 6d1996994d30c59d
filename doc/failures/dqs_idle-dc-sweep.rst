Trip point by dc sweep was slow
===============================

We first took the squarer's trip points from two dc sweeps of the pad voltage. Every point of each sweep needed
dynamic gmin stepping, because Newton's method did not converge from the previous point, and two 800-point sweeps
took 9 minutes 48 s at tt (scratch run ``idle_tt.sp`` in build/work/idle). The squarer alone did it, and so did
rx_bias alone, while the termination, CTLE, slicer and gate swept cleanly.

The bench now ramps the pad up and down at 3.5 mV/ns in a transient with trtol=1. One run with the duty-cycle part
takes 12 s, and the trip points land within 1 mV of the dc sweep (46.3 and 48.1 mV against 47.2 mV at tt).

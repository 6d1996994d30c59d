Duty-cycle error at the slow corner cold
========================================

At ss, -40 C and 1.71 V the squarer output is high for 673 ps of the 1250 ps strobe period, 48 ps more than half,
while the DQS amplifier output stays within 0.5 ps of half (scratch run ``dbg_cold.sp`` in build/work/idle, and
``make crossed`` of 2026-12-20, which gives 50 ps). At ss and 105 C the same part is within 2.3 ps. The squarer of
the first lane gave 49 ps there too.

The designed offset shortens the high time of ota_out, and the first output inverter, which trips low, lengthens
it again by a fixed time. Both move with temperature the wrong way for each other: cold, the smaller offset takes
21 ps less off ota_out, and the inverter chain adds 26 ps more. Sizing the inverter for a compromise leaves more
than 10 ps at one end or the other (33 ps cold with 17 ps at ss for a 2 um NMOS).

This is open, and the crossed case is held by the row dqs_idle_duty_cold. A fix has to make the offset's cost and
its correction track, for instance by taking the correction from the same tail imbalance.

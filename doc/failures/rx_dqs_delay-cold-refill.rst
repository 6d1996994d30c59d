DQS cells not refilled between edges at ss cold
===============================================

At ss, -40 C and 1.71 V the DQS line read code 56 about 30 ps early on both edges, a 41.5 ps step with one reversal (``signoff sim signoff/damrx.toml dqs_delay --corner ss --at temp=-40 --at vdd=1.71``, 2026-12-20). With the sweep that changes the code between bursts the same corner gave a 22.5 ps step and one reversal at code 56, and codes 57 to 63 read up to 75 ps short of the continuous-strobe sweep.

A scratch deck sent six-pulse bursts after idle at code 63 from the settled bias at that corner (``burst.sp`` in build/work/mem). The rising-edge delays rang from pulse to pulse: 1719, 1591, 1657, 1592, 1633 and 1615 ps. The first cell's cycle did not fit in a 1.25 ns strobe period. From the edge, the run latch took 100 ps, the ramp 600 ps, the reader and the clear of the run latch 270 ps (the clear went through a 1.5 um PMOS into 12 um of gates), and the precharge then needed about 380 ps to bring the ramp within 10 mV of vdd, because the precharge and the unit switches both sit in series with the 221 fF of MIM. The second edge found the ramp at 1.45 V and came out 130 ps early. Code 56 is where the first cell takes its fourth segment, so that is where the ringing set in.

Three changes were tried in the same deck:

- Precharge 24 um and the run inverter's NMOS 8 um: the first pulse moved 85 ps later and the second was still 100 ps short.
- Clear PMOS (MR1) 4 um: 1735, 1673, 1697, 1691, 1693 and 1694 ps.
- Clear PMOS 4 um and precharge 20 um: 1757, 1725, 1734, 1732, 1733 and 1734 ps, with the ramp at 1.66 V at the second edge.

We kept the last. It costs about 35 ps at code 63 at that corner and 30 ps at code 0 at ss. With it and the sweep at reltol=3e-4 the bench at ss, -40 C and 1.71 V gives a 16.9 ps largest step and no reversal (``signoff sim signoff/damrx.toml dqs_delay --corner ss --at temp=-40 --at vdd=1.71``, 2026-12-20).

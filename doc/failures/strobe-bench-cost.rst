Strobe bench too costly for CI
==============================

The strobe bench took 20 to 27 CPU minutes a corner and had not finished after 30 minutes at tt in the last whole
CI run, against 8 CPU minutes a corner in the CI budget. Its seven runs each simulate the whole rx_lane, about
1300 MOSFETs, and every time point costs about 40 ms of device evaluation. A burst of eleven strobe pulses needs
about 2300 points, because some stage of the 2.4 ns strobe path switches at every moment of it, and the 790 ns
settling run costs about 300 s (scratch runs in build/work/r3, 2026-12-20).

We tried coarser step control on one short run at tt, against the bench's own settings (trtol=1, 200 ps tmax).

.. list-table::
   :header-rows: 1

   * - Setting
     - Time points
     - Slicer clock edges against the bench's
   * - trtol=7
     - 1476 of 2916
     - 12 to 33 ps later
   * - chgtol=1e-13, abstol=1e-9
     - 1959
     - 2 to 16 ps later
   * - method=gear
     - 3997
     - within 1.4 ps
   * - bypass=1
     - 2918
     - up to 8.5 ps apart
   * - 2 ns tmax
     - 2782
     - within 0.6 ps

None of these moves the figures by less than the 0.5 ps of the start check except the 2 ns tmax, and that one
saves only the idle lead. In the full bench it also flipped the gate's latch when the strobe driven high at the
start was released, which opened the gate for 1.9 ns without gate_arm, so the bench keeps the 200 ps limit.

What we cut instead is a repeated run. The long run and its short twin used to be followed by two more short runs
at the same codes that differed only in the arm drop. The arm drops after the last strobe edge that the start
check compares, and the twin and those two runs gave the same edges within 0.13 ps, so the two runs with drops of
0 and 2 ns are now the long run's twins and the bench has six runs. Each bench run also saves the q outputs to
check that the pulse after the strobe's release never reaches them.

With six runs the bench took 20.9 CPU minutes at tt, 17.4 at ss and 22.9 at ff (``signoff sim signoff/damrx.toml
strobe`` at each corner, 2026-12-20, on the shared machine at a load of 7 to 9), so it still misses the budget of 8
by more than a factor of two. The settling run alone costs about a third of that. Without dropping a case
the remaining choices are a cheaper settle, such as starting the long run from rx_lane's default bias instead of
the operating point, which must first be shown to leave the long run settled at every corner, or several bursts
in one run after a single lead, which saves only the leads (about a fifth of a short run each).

In the CI run on a clean clone of 2026-12-20 the bench again ran past its 30 minutes at tt and ff, with every
other bench of the run and three ``make crossed`` runs sharing the 8 cores, while ss finished. Its limit is now 45
minutes, about twice its measured CPU time, which covers that load but not a machine with fewer cores. The bench's
cost stays open in the pending list (ci_time).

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

Where the time goes
-------------------

The old deck's runs were timed one by one in a scratch run at tt (2026-12-20, rusage after each tran, at a load of
about 7 on the shared machine). It took 1118 CPU seconds in all.

.. list-table::
   :header-rows: 1

   * - Run
     - Simulated
     - CPU, s
     - Time points
   * - 0, long
     - 790 ns settling, 50 ns lead, burst
     - 391
     - 13,162
   * - 1, twin, drop 0
     - 50 ns lead, burst
     - 103
     - 3,550
   * - 2, start high, drop 6 ns
     - 50 ns lead, burst
     - 144
     - 4,425
   * - 3, codes 63 and 0
     - 50 ns lead, burst
     - 145
     - 4,098
   * - 4, codes 0 and 31
     - 50 ns lead, burst
     - 193
     - 4,165
   * - 5, twin, drop 2 ns
     - 50 ns lead, burst
     - 136
     - 3,869

Each burst takes about 2,200 to 2,700 saved points in 18 ns, a step of 7 to 8 ps, and the drop of 6 ns adds about
300. Idle time is set by ref_clk, because every edge starts a switched-capacitor transfer in rx_bias that the tight
trtol follows for about 0.8 ns in 20 to 40 ps steps. With the 200 ps step limit an idle nanosecond took 10.2 saved
points, and with a 1 ns limit it takes 7.2. A point costs 30 to 40 ms, and about a third of that is the static VREF
ladder. A 100 ns idle run took 27.2 CPU seconds with rx_lane as it is and 18.9 s with rx_vref replaced by a source
in a scratch copy. The DQS channels are not the cause, since replacing both ladders by 1 ohm took a short run from 3,169
to 2,717 points.

The bench now has a 1 ns step limit, samples the long run's bias at 640 ns, and gives 150 ns of ref_clk only to the
long run's burst and its compared twin. The other four short runs keep 50 ns. The burst edges moved by 0.6 ps at
most at tt, and every figure stayed (see the settled-start note for the start check). The whole bench at tt took
940 CPU seconds against the old deck's 1118.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU, minutes
     - Run
   * - tt
     - 15.7
     - ``signoff sim signoff/damrx.toml strobe --corner tt``, 2026-12-20
   * - ss
     - 12.7
     - ``--corner ss``, the same day
   * - ff
     - 19.1
     - ``--corner ff``, the same day
   * - ss, -40 C, 1.71 V
     - 16.7
     - ``--corner ss --at temp=-40 --at vdd=1.71``, the same day

These ran at a load of 7 to 9 and still miss the budget of 8 minutes. Six bursts are the floor of the cases that the rows ask for, and at about 2,500 points and 30
ms a point they come to about 450 s alone, before the settling. The bench can meet its budget only with a cheaper
time point, and the static VREF ladder is the largest part of one that the strobe path does not use. This stays
open in the pending list (ci_time).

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

Idle stretches at trtol 7
-------------------------

The deck now steps its idle stretches at ngspice's default trtol of 7 and keeps trtol=1 from 4 ns before the
clear pulse to the end of each run. The run stops at that point, the control block sets the option and the run
resumes. That only works for the deck's own analysis. A ``tran`` command builds a task of its own with a copy of
the options, and ``option`` writes the circuit's default task, which only ``run`` uses (functions if_run and if_option
of ngspice's front end). On a small RC deck a trtol change while stopped changed the steps after ``resume``
under ``run`` and left them as they were under ``tran``, so the deck's .tran card now carries the run and the
control block sets its stop time through a parameter. Options must also be set after ``reset``, which reads the
deck's own .option line again. The run with the strobe driven high keeps trtol=1 for its first 6 ns, over the
release.

Each setting was first tried on the 640 ns settling run alone, from the operating point at tt (scratch runs in
build/work/sx, 2026-12-21, at a load of about 7).

.. list-table::
   :header-rows: 1

   * - Idle setting
     - Time points
     - CPU, s
     - vbn_dly at 640 ns, V
   * - trtol=1, as before
     - 5549
     - 156
     - 0.8928486
   * - trtol=7
     - 3372
     - 107
     - 0.8928488
   * - trtol=20
     - 2627
     - 91
     - 0.8927602
   * - trtol=7, reltol=3e-3
     - 2613
     - 83
     - 0.8927513
   * - trtol=7, bypass=1
     - 3372
     - 80
     - 0.8928079

Only trtol=7 keeps vbn_dly within the 7 uV that the settling length is chosen for (about 0.05 ps on the lines).
At ss, -40 C and 1.71 V it does not. The same settling run at trtol=1 reads 0.9507568 V at 640 ns and 0.9507507 V
at 790 ns, and at trtol=7 it reads 0.9508210 V at 640 ns, so the coarser step leaves vbn_dly about 65 uV high
there. A tighter idle step does not help short of trtol=1, since trtol=3 and 4 leave it 107 and 140 uV high
(the same settling run, 2026-12-21). The short runs start from that value and spend their leads at trtol=7 too, so
the start check does not see it. Against the old deck at that corner the strobe path at codes 63 and 31 comes 0.5 ps early (2980.9 against
2981.4 ps), and the figures of the bench move by 0.4 ps at most (table below).

What the bursts cost was left alone. On one short run at codes 63 and 31, trtol=2 in the burst saved 21 to 23% of
the time points and 10 to 11% of the CPU, but moved the mean delay by 1.4 ps at tt and 2.0 ps at ss and single
slicer clock edges by up to 2.4 and 3.6 ps. bypass=1 moved single edges by up to 18.7 ps. A 50 ns lead for the
long run and its twin as well took the bench at tt from 26,308 to 25,271 time points with a start error of
0.132 ps, but a 50 ns twin gave 0.413 ps at ss, -40 C and 1.71 V before (see the settled-start note), so both keep
150 ns.

The bench at tt was timed run by run before and after the change (``signoff sim signoff/damrx.toml strobe
--corner tt``, 2026-12-21, the first at a load of 2 to 7 and the second at 7 to 9).

.. list-table::
   :header-rows: 1

   * - Run
     - Time points before
     - Time points after
     - CPU before, s
     - CPU after, s
   * - 0, long, 640 ns settling and 150 ns lead
     - 10,013
     - 7,363
     - 287
     - 242
   * - 1, twin, 150 ns lead
     - 4,267
     - 3,731
     - 110
     - 122
   * - 2, start high
     - 4,321
     - 4,155
     - 107
     - 128
   * - 3, codes 63 and 0
     - 3,967
     - 3,735
     - 107
     - 127
   * - 4, codes 0 and 31
     - 4,025
     - 3,796
     - 108
     - 135
   * - 5, twin, 50 ns lead
     - 3,761
     - 3,528
     - 96
     - 115
   * - All
     - 30,354
     - 26,308
     - 816
     - 869

The time points fell by 13%, but a time point cost 27 ms in the first run and 33 ms in the second, because the
machine was busier, so the CPU time at tt did not fall. The old deck at ss, -40 C and 1.71 V ran next to the new
one at the same load and took 18.9 CPU minutes against 14.8.

The new deck at each corner, beside the last CI run (``bash .ci/run`` on commit f78d980, 2026-12-20) and, at ss
cold, beside the old deck in a scratch run (build/work/oldc, 2026-12-21). Each ran with ``signoff sim
signoff/damrx.toml strobe`` and ``--corner``, at ss cold with ``--at temp=-40 --at vdd=1.71``, on 2026-12-21 at a
load of 7 to 9.

.. list-table::
   :header-rows: 1

   * - Figure
     - tt, CI
     - tt
     - ss, CI
     - ss
     - ff, CI
     - ff
     - ss cold, old deck
     - ss cold
   * - Strobe path at codes 0 and 0, ps
     - 1413.58
     - 1413.58
     - 1771.9
     - 1771.91
     - 1175.55
     - 1175.53
     - 1752.02
     - 1751.95
   * - DQS line range, ps
     - 744.30
     - 744.22
     - 762.35
     - 762.16
     - 722.15
     - 722.19
     - 907.77
     - 907.35
   * - Deskew range, ps
     - 275.92
     - 275.84
     - 293.57
     - 293.50
     - 266.80
     - 266.80
     - 330.34
     - 330.19
   * - Joint reach, ps
     - 1012.41
     - 1012.25
     - 1052.27
     - 1052.04
     - 976.23
     - 976.32
     - 1229.56
     - 1229.21
   * - Skew room, ps
     - 138.49
     - 138.33
     - 315.60
     - 315.60
     - 286.96
     - 286.97
     - 335.48
     - 335.55
   * - Settled start, ps
     - 0.024
     - 0.036
     - 0.084
     - 0.040
     - 0.088
     - 0.081
     - 0.088
     - 0.070
   * - Time points
     -
     - 26,308
     -
     - 22,800
     -
     - 27,266
     -
     - 25,423
   * - CPU, minutes
     -
     - 14.9
     -
     - 12.9
     -
     - 17.0
     - 18.9
     - 14.8

The CI run's record has no time points or CPU time for this bench. At tt the old deck took 30,354 time points and
14.2 CPU minutes at a lighter load (the run-by-run table above). Pulses lost, extra pulses, write-edge faults, q changes after the last write edge, m at each code
corner and the first write edge of the start with the strobe driven high are the same as CI's at tt, ss and ff
and as the old deck's at ss cold. Every path figure stays within 0.5 ps.

The bench still misses its 8 minutes a corner. The six bursts are about three quarters of the points that remain,
and they are timed at trtol=1 because every coarser setting tried moves the strobe path by 1.4 ps or more. The
budget still needs a cheaper time point, and this stays open in the pending list (ci_time).

Short runs side by side
-----------------------

Even at trtol=7 in the idle stretches the bench took 13 to 17 minutes a corner, and signoff starts it only after
every bench whose rows are the specification's, so in CI it still ended the run. Five of its six runs start from
the settled node voltages and need nothing else from the long run, so the bench is now a short script
(model/strobe_bench.py) around the same deck. It runs the long run alone, reads the settled voltages that the deck
prints, and then runs the five short runs as five decks at once, each from those voltages. Every figure at tt and ff
came out the same as the serial deck's to the last printed digit (skew room 138.334 and 286.968 ps, settled start
0.036 and 0.081 ps). The bench took 7.2 minutes of wall time at tt and 8.8 at ff, against 14.9 and 17.0, and 18.2
and 23.7 CPU minutes, because ten decks shared eight cores while both corners ran (``signoff sim -j 1
signoff/damrx.toml strobe --corner tt`` and ``--corner ff`` at the same time, 2026-12-21).

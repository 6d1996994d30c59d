DQS line bench over its CPU budget
==================================

The dqs_delay bench takes 333, 361 and 476 CPU s at tt, ss and ff and 362 s at ss, -40 C and 1.71 V (``signoff
sim signoff/damrx.toml dqs_delay`` with ``--at`` at each, 2026-12-20, on the shared machine at a load near 9)
against 240 s in the CI budget. The deck prints each run's time. At ss, -40 C and 1.71 V its three runs split as
follows, before and after the start runs went from reltol=1e-4 to 3e-5.

.. list-table::
   :header-rows: 1

   * - Run
     - Time points, reltol=1e-4
     - Time points, reltol=3e-5
     - CPU s, reltol=3e-5
   * - Long run from the operating point, 860 ns
     - 21,312
     - 29,390
     - 131
   * - Check run from the settled nodes, 252 ns
     - 11,365
     - 16,402
     - 73
   * - Sweep of the 64 codes, 477 ns at reltol=3e-4
     - not read
     - 38,160
     - 152

With the line idle, the reference's switched capacitor alone takes about 250 time points a ref_clk period at
reltol=1e-4, so the long run and the leads cost the same whatever the line does. In the sweep, every strobe edge
runs two ramp cells, a latch and the output buffer, timed at trtol=2 to keep the code-to-code noise down.

We tried the sweep at ngspice's default trtol=7 at tt. The whole run took 323 CPU s, but the largest step moved
from 13.5 to 15.7 ps, the code-0 return from 2.9 to 3.5 ps and the code-0 delay from 672.6 to 674.5 ps, so the
sweep keeps trtol=2. The bench's cost stays open in the pending list (ci_time).

Long run at two tolerances
--------------------------

In the CI run on commit f78d980 the bench still took 6.0 to 7.8 minutes a run. Only the long run from the
operating point spends most of its length at a tolerance that no figure needs, while the bias climbs to its
settled level. Its first 500 ns now run at ngspice's default reltol and trtol, and the run then stops and resumes at
reltol=3e-5 and trtol=2. ngspice-45 applies an option changed during a stop only to a run started with ``run`` from
the deck's own .tran. A run started with the ``tran`` command keeps the options it began with (an RC deck stopped
halfway took 235 time points whether or not reltol=1e-6 was set during the stop). So the long run is the deck's
.tran line, and the check run and the sweep stay ``tran`` commands. The bias nodes are read at 690 ns and the
reference burst comes at 700 ns, where they were at 790 and 840 ns. The long run now ends at 710 ns and the check
run at 236 ns, 4 ns after the last pulse that either measures has left the line at ss, -40 C and 1.71 V.

We checked the switch point on scratch copies of the long run at ss, -40 C and 1.71 V, against the all-tight long
run of the CI deck (vbn_dly 950.5165 mV at its read at 790 ns).

.. list-table::
   :header-rows: 1

   * - Tight from
     - vbn_dly at 690 ns, against the all-tight run
     - ref_top and amp_out at 690 ns
     - Code-63 delays, rise and fall
   * - 450 ns
     - 0.7 uV low
     - 2 uV and 1 uV low
     - 0.022 and 0.005 ps apart
   * - 550 ns
     - 0.5 uV low
     - 12 uV and 15 uV low
     - 0.027 and 0.013 ps apart
   * - 590 ns
     - 5 uV high (51 uV high at 590 ns)
     - not read
     - not read

The bench takes the middle of the first two.

.. list-table:: ``signoff sim -j 1 signoff/damrx.toml dqs_delay`` at each corner's own temperature and supply, 2026-12-21, on the shared machine at a load of 5 to 8
   :header-rows: 1

   * - Corner
     - Time points, long, check and sweep runs
     - CPU s of the bench
     - Start error, ps, CI run and now
     - Largest step, ps, CI run and now
     - First pulse, ps, CI run and now
   * - tt
     - 13,339, 15,874, 37,049
     - 264
     - 0.091, 0.117
     - 13.51, 13.51
     - 8.40, 8.40
   * - ss
     - 13,038, 14,436, 32,605
     - 402
     - 0.121, 0.127
     - 14.15, 14.31
     - 3.20, 3.19
   * - ff
     - 13,685, 17,840, 41,837
     - 284
     - 0.027, 0.028
     - 12.57, 12.57
     - 12.55, 12.55
   * - ss, -40 C, 1.71 V
     - 13,572, 15,587, 38,193
     - 296
     - 0.319, 0.320
     - 16.85, 16.88
     - 4.68, 4.66

At ss, -40 C and 1.71 V the long run had taken 29,390 points and the check run 16,402 before. The range, mean
step, code-0 delay, code return, duty-cycle distortion and line current are the CI run's within 0.001 ps and
0.01 uA at every corner. The CPU time per point moved from 3.3 to 7.7 ms with the machine's load during these
runs, so the points are the better measure of the cut. The sweep is now more than half of every run, and we found
no cheaper sweep that keeps its figures (trtol=7 moved the largest step by 2.2 ps, above). The bench stays over
its 4 minutes, and its cost stays open in the pending list (ci_time).

Deskew bench over its CPU budget
================================

The deskew bench took 3.4 to 5.2 CPU minutes a run in the CI run on commit f78d980, against 2.5. At tt the deck of
that run spends 18,988 time points on its long run from the operating point, 9,935 on the check run and 14,663 on the
sweep (``signoff sim signoff/damrx.toml deskew --corner tt --at temp=25 --at vdd=1.8`` before the change below).

The long run now settles the same way as the DQS line's (see the failure note on that bench's cost). It runs to
450 ns at ngspice's default reltol and trtol, resumes at reltol=1e-4 and trtol=2, reads the bias nodes at 690 ns and
sends the reference burst at 700 ns, where it read at 690 ns and sent the burst at 740 ns before.

.. list-table:: ``signoff sim -j 1 signoff/damrx.toml deskew`` with ``--at`` at each corner's temperature and supply, 2026-12-21, at a machine load of 6 to 8
   :header-rows: 1

   * - Corner
     - Time points, long, check and sweep runs
     - CPU s of the bench
     - Start error, ps, CI run and now
     - Figures that moved by more than 0.01 ps
   * - tt
     - 12,670, 9,935, 14,663
     - 185
     - 0.030, 0.032
     - none
   * - ss
     - 12,429, 9,061, 13,250
     - 175
     - 0.024, 0.050
     - largest step 12.0 to 11.9 ps, first pulse 1.53 to 1.60 ps
   * - ff
     - 12,899, 11,050, 16,121
     - 194
     - 0.129, 0.081
     - none
   * - ss, -40 C, 1.71 V
     - 12,685, 9,901, 14,538
     - 219
     - 0.159, 0.116
     - none
   * - ff, 105 C, 1.71 V
     - 12,097, 9,495, 13,889
     - 184
     - 0.039, 0.087
     - range 237.78 to 237.41 ps, code-0 delay 405.44 to 405.62 ps, code return 1.18 to 1.05 ps and held 1.18 to
       0.85 ps

The long run lost a third of its points, and the bench a sixth. We also tried the DQS line's later switch at
500 ns with the long run ending at 710 ns and the check run at 134 ns. That saved another 700 to 900 points a run,
but at ss the sweep then gave a range of 291.32 ps against 290.75 ps in the CI run, a code-0 delay 0.47 ps shorter
and code returns 0.36 ps larger (same command, 2026-12-21). The deskew sweep runs at the default reltol, where a
start a few microvolts away moves its figures by that much, so the bench keeps the switch at 450 ns. The check run and the sweep, whose tolerances
the start check and the step figures need, are now two thirds of every run, so the bench stays over its budget,
and its cost stays open in the pending list (ci_time).

VREF bench over its CPU budget
==============================

The VREF bench took 13.8 CPU minutes at tt, 12.4 at ss and 25.7 at ff (``signoff sim signoff/damrx.toml vref``
at each corner, 2026-12-20, on the shared machine at a load of 7 to 9) against 8 in the CI budget. The same deck
at tt with ``rusage`` after each analysis (signoff's own deck for the bench, run with ngspice in
build/scratch/cost, 2026-12-20) took 711 CPU s and split as follows. The bench as it now stands took 327 CPU s
in the same way.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Time points, before
     - CPU s, before
     - Time points, now
     - CPU s, now
   * - dc sweep of the 64 codes
     - 64 (3031 iterations)
     - 41.9
     - 64 (2153 iterations)
     - 18.0
   * - Full-scale rise, 0 to 63, 2.52 us
     - 621
     - 27.0
     - 567
     - 16.1
   * - Full-scale fall, 63 to 0, 2.52 us and now 1.52 us
     - 595
     - 18.5
     - 356
     - 10.7
   * - One step, 31 to 32, 1.02 us and now 0.52 us
     - 267
     - 7.2
     - 151
     - 4.4
   * - Kick, eight fronts on PRBS7 for 136 bits, 105 ns
     - 15243 (57112 iterations)
     - 598.7
     - 8023 (34042 iterations)
     - 257.4

Two things made it slow. The PRBS generator's XSPICE gates make ngspice drop trtol from 7 to 1 for the whole
circuit ("Reducing trtol to 1 for xspice 'A' devices" in the log). That nearly doubled the points of the kick run,
and it gave each full-scale run at ss and ff over 6400 points where tt needed 600. At ff, every code of the dc
sweep also fell back to gmin stepping (see the note on the VREF dc sweep at ff), about 11 s a code.

The bench now sets ``xtrtol=7``, so the gates keep ngspice's default trtol, and it uses KLU. On the deck above at
tt, the kick run then took 8023 time points, and the kick moved from 1.5855 to 1.5972 mV (0.555 to 0.559 steps).
KLU on its own took that kick run in 223.5 s against 285.6 s with the default solver, with the same kick to six
digits (runs back to back, while the machine's load fell from about 7 to 5). The settling runs took 249 to 565
points at every corner, and no crossing moved by more than 1.2 ns against the bench's earlier runs (full-scale rise
at ss 1799.3 against 1800.4 ns, one step at ss 183.4 against 184.0 ns). The dc sweep runs with the byte unpowered.
The fall and step runs end at 1.52 us and 0.52 us, still 600 ns and 300 ns past their slowest crossing at ss, and
every run saves only the vectors it reads.

The whole bench now takes well under its budget (``signoff sim signoff/damrx.toml vref`` at each corner,
2026-12-20, on the shared machine), and it prints every figure it printed before. The earlier times are the
profile above at tt and the runs of the first paragraph at ss and ff, and the earlier kicks are the datasheet's.

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU s, before
     - CPU s, now
     - Wall time, now
     - Kick before, steps
     - Kick now, steps
   * - tt
     - 711
     - 296
     - 4 min 56 s
     - 0.555
     - 0.559
   * - ss
     - 744
     - 285
     - 4 min 46 s
     - 0.455
     - 0.456
   * - ff
     - 1542
     - 378
     - 6 min 19 s
     - 0.676
     - 0.678

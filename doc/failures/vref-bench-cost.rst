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

The bench still took 5.5 CPU minutes a corner in the last CI run, against 3.5. Kick-only scratch runs of the
deck at tt, with ``rusage`` after the run and the time points binned by their place in the bit, showed about
12 points a bit just after each bit clock edge and 10 more around its fall at 312 ps. Each separate source
corner or gate event makes ngspice shorten its step and build it up again, and the generator put the bit
clock's corners, the gate events and two sets of driver edges 1 ps apart all in the first 25 ps of a bit.
The bit clock now falls with the slicer clocks, and the first stream's gate is 1 ps slower, so that all eight
drivers switch together. On top of that the deck takes a trtol of 14, and the settling runs a 20 ns step
bound.

.. list-table:: Kick run at tt, scratch runs of the bench's deck, 2026-12-21
   :header-rows: 1

   * - Deck
     - Time points
     - Newton iterations
     - kick_mv
     - kick_pp_mv
     - shared_kick_mv
   * - Before
     - 8023
     - 33826
     - 1.5972
     - 1.7545
     - 0.4688
   * - Bit clock falling with the slicer clocks
     - 6793
     - 29669
     - 1.5906
     - 1.7558
     - 0.4688
   * - Drivers switching together, trtol 14
     - 5195
     - 24082
     - 1.6053
     - 1.7620
     - 0.4692
   * - reltol 2e-3 on the kick run, dropped
     - 4245
     - 19841
     - 1.6065
     - 1.7773
     - 0.4728

The settling runs went from 1024 to 351 points, with settle_ns from 1360.26 to 1359.89 and settle_step_ns from
136.658 to 136.736 in settling-only scratch runs at tt.

Three other changes were tried and dropped. The reltol of 2e-3 looked harmless at tt, but at ss it moved the
kick from 1.2497 to 1.2884 mV (scratch run without it against ``signoff sim signoff/damrx.toml vref --corner
ss`` with it, 2026-12-21), 3% where the other changes together moved it by 1%. Gear integration took 8812
points for the kick run. PWL drivers written from the same shift register, in place of the gates, took the
kick run to 4307 points at a trtol of 14, but the dc sweep of the ladder then needed 3747 Newton iterations
against 2153 (36 against 17 s), which took back what the kick run saved.

The whole bench on the committed deck (``signoff sim signoff/damrx.toml vref`` at each corner, 2026-12-21, on
the shared machine at a load of 6 to 7) against the last CI run:

.. list-table::
   :header-rows: 1

   * - Corner
     - CPU s, now
     - kick_steps, CI / now
     - kick_pp_mv, CI / now
     - shared_kick_mv, CI / now
     - settle_ns, CI / now
     - settle_step_ns, CI / now
   * - tt
     - 208
     - 0.5590 / 0.5619
     - 1.7545 / 1.7620
     - 0.4688 / 0.4692
     - 1360.3 / 1359.2
     - 136.66 / 136.61
   * - ss
     - 180
     - 0.4560 / 0.4604
     - 1.5136 / 1.5269
     - 0.5631 / 0.5612
     - 1808.3 / 1808.0
     - 184.87 / 184.85
   * - ff
     - 263
     - 0.6783 / 0.6826
     - 2.6824 / 2.6937
     - 0.4870 / 0.4864
     - 1010.4 / 1009.8
     - 99.30 / 99.50

The ladder's levels, dnl and supply current are the same to every printed digit. The ff corner stays over the
3.5 minutes of the budget.

Slicer offset bench over its CPU budget
=======================================

The bench took 34 CPU seconds a sample in the last CI run, and 24.5 on the shared machine at a load of about 4
(``signoff sim -j 1 signoff/damrx.toml slicer_offset --corner tt --samples 30``, 2026-12-21, 734.6 s for 30
samples), against 10 in the budget. A scratch run of sample 1 with ``rusage`` after each analysis put 33,920 of
its 50,286 time points in the offset ramp: 160 ns at a 5 ps step bound, a ramp of 0.4 mV a ns (0.5 mV a clock)
over ±30 mV. The two clk-to-q runs took 8,183 points each, 16 ns at a 2 ps bound.

The 30 offsets ran from -8.45 to 6.05 mV, so the span holds them with room, but most of its clocks are far from
any flip. We now find the flip with a coarse ramp over the same span at 2 mV a clock (45 ns, 50 ps bound), and
read the offset from a fine ramp at the old slope over 5 mV around it (20 ns, 10 ps bound). The fine ramp is
centred on a multiple of 0.5 mV, so that its samples land on the same input levels as the single ramp's. The
kickback, which needs the 5 ps bound to catch its peaks, has a short run of its own with the input held at
-21 mV, the middle of the old window. The clk-to-q runs end at 11 ns and read the fourth clock instead of the
eighth, with the supply current over six clocks, at a 5 ps bound.

A fine ramp at a 20 ps bound moved two samples by one step of the ramp (sample 11 from -2.45 to -2.95 mV and
sample 20 from 3.05 to 3.55 mV), and the sigma went from 3.924 to 3.950 mV. With 10 ps both came back to their
old values (scratch runs of samples 11 and 20), and every other sample matched to 0.001 mV already at 20 ps.
The deck as committed gives a sigma of 3.924 mV over the same 30 samples, in 183 CPU s (6.1 s a sample), with
the other figures as in the last column below.

.. list-table:: 30 samples at tt, before and with the fine ramp at 20 ps
   :header-rows: 1

   * - Figure
     - Before
     - After
   * - offset_mv, sigma
     - 3.924
     - 3.950
   * - kickback_mv
     - 124.22 to 127.71
     - 123.76 to 127.23
   * - kickback_diff_mv
     - 20.55 to 21.97
     - 20.20 to 21.46
   * - clk_to_q_rise_ps
     - 263.58 to 271.10
     - 263.49 to 271.02
   * - clk_to_q_ps (fall)
     - 268.49 to 275.67
     - 268.46 to 275.61
   * - clk_to_q_5mv_ps
     - 280.57 to 287.80
     - 280.46 to 287.71
   * - slicer_current_ua
     - 259.60 to 260.45
     - 259.59 to 260.43
   * - CPU s a sample
     - 24.5
     - 7.3

The kickback reads about 0.4% lower and its differential part about 1.5% lower, from eight clocks at a held
input where the ramp gave twenty. In scratch runs of sample 1, the fine ramp at 20 ps made the deck take 35,831
Newton iterations against 152,264 before.

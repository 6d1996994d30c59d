VREF bench over its CPU budget
==============================

The VREF bench takes 13.8 CPU minutes at tt, 12.4 at ss and 25.7 at ff (``signoff sim signoff/damrx.toml vref``
at each corner, 2026-12-20, on the shared machine at a load of 7 to 9) against 8 in the CI budget. A profile of the same deck at tt (``vref_tt.sp`` in build/work/vr3) split its 808 s as
follows.

.. list-table::
   :header-rows: 1

   * - Analysis
     - Time points
     - CPU s
   * - dc sweep of the 64 codes
     - 64 (3031 iterations)
     - 47
   * - Full-scale settling, 0 to 63 and 63 to 0, 2.5 us each
     - 621 and 595
     - 56
   * - One step, 31 to 32, 1 us
     - 267
     - 8
   * - Kick, eight fronts on PRBS7 for 136 bits
     - 12827
     - 688

The rest is the parsing that each reset repeats. The kick run steps at about 8 ps on average, because the
sixteen slicers regenerate at every clock edge and each front's data edges fall between them, and each point
costs about 4.5 Newton iterations of the whole byte. Leaving the step to the truncation error instead of the
25 ps output step saved 5% of the points with the kick unchanged at 1.5855 mV. Shorter settling windows or fewer
PRBS bits would change what the figures cover, so we kept them, and this stays open.

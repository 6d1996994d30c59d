Tracking bench over its CPU budget
==================================

The tracking bench took about 2.4 CPU minutes a corner in the CI run on commit f78d980, against 2. Its one
transient run carries 127 bits of PRBS7 through the three drivers, lines and pads into the DQ CTLE and the DQS
amplifier, on a 10 ps step bound. It took 12,839, 12,071 and 14,196 time points at tt, ss and ff (11,514, 11,433
and 12,216 of them accepted), and 138, 130 and 156 CPU s (``signoff sim -j 1 signoff/damrx.toml tracking`` with
``--at`` at each corner's own temperature and supply, 2026-12-21, at a machine load near 7). Every figure is the CI
run's.

We tried two cuts on a scratch copy of the ff deck. Neither pays.

.. list-table::
   :header-rows: 1

   * - Change
     - Accepted time points, against 12,216
     - DQS less DQ delay, ps, against 57.580
   * - 20 ps step bound
     - 11,667
     - 57.621
   * - ref_clk held low, which stops the bias block's switched capacitor that only the delay lines use
     - 12,173
     - 57.579

Most points follow the data and strobe edges themselves, not the step bound or the reference's clock. The bench
keeps its deck, and now prints its CPU time and points.

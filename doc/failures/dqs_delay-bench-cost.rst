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

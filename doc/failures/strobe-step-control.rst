Strobe timing moved with the time step
======================================

With the default truncation-error control and a 40 ps step limit, the slicer clock edges of one strobe run at tt
with codes 63 and 31 came 7 to 17 ps later than with a 10 ps limit (scratch runs ``tm_40p.sp`` and ``tm_10p.sp`` in
build/work/strobe). The 10 ps limit, which the bench used, also made every nanosecond of idle cost as much as a
nanosecond of burst, and a short run from a settled bias needs 50 ns of ref_clk before its burst.

The bench now sets trtol=1 and a 200 ps step limit. The same run lands within 1 ps of the 10 ps limit, the idle
lead costs about 30 points a 5 ns, and with the vdd/R reference the run from the settled bias repeated the long run
to 0.07 ps at tt and 0.02 ps at ss (``signoff sim signoff/damrx.toml strobe``, 2026-12-20). A trtol of 2 or 3
saved only 10 to 20% of the points and moved the delays by 1.7 and 3.2 ps.

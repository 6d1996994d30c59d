Truncation noise in the delay benches
=====================================

With ngspice's default truncation-error bound the DQS steps scattered by about 3 ps from code to code and two runs of the same burst differed by 2 ps, which shows as reversals and fails the 0.5 ps start check (25-code sweeps with tmax of 20 ps and 100 ps, ``ngspice -b run_20p.sp`` and ``run_50p.sp`` in the dqs_delay scratch folder). A smaller maximum step did not help, and gear integration neither. With trtol=2 the steps are smooth to about 1 ps and the bench takes about 6 to 8 minutes a corner, so the dqs_delay and deskew benches set it for all their runs.

The benches then cost 6 to 8.5 CPU minutes a corner (dqs_delay) and 4 to 7 (deskew), against 4 and 3. The check runs went to a 1 ns step bound, which at tt moved the dqs_delay first-pulse losses by at most 0.6 ps and its code-0 delay by 0.4 ps (scratch decks ``dqs_base.sp`` and ``dqs_t1n.sp`` in build/work/lines), and the deskew's by at most 0.14 ps, with the start check at 0.035 and 0.027 ps for the 100 ps and 1 ns bounds (``dsk_t100p`` and ``dsk_t1n`` in build/work/mem). The sweep gives each code two pulses instead of four. With the settled start judged at reltol=1e-4, the DQS sweep at reltol=3e-4 and a 150 ns start lead in dqs_delay (see the start-offset note), a run took 430 s at tt, 350 s at ss and 479 s at ff for dqs_delay, and 255 s at ss, 310 s at ff and 206 to 296 s at the crossed corners for deskew, on a machine with a load average of 6 to 11 (``/usr/bin/time`` around ``signoff sim``). The same benches with every run at the default reltol took 217 s (dqs_delay) and 149 s (deskew) at tt at a load of 2. The tighter tolerances are what makes those figures hold, so both benches still cost about one and a half times their budget.

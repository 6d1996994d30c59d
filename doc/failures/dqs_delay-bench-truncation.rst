Truncation noise in the delay benches
=====================================

With ngspice's default truncation-error bound the DQS steps scattered by about 3 ps from code to code and two runs of the same burst differed by 2 ps, which shows as reversals and fails the 0.5 ps start check (25-code sweeps with tmax of 20 ps and 100 ps, ``ngspice -b run_20p.sp`` and ``run_50p.sp`` in the dqs_delay scratch folder). A smaller maximum step did not help, and gear integration neither. With trtol=2 the steps are smooth to about 1 ps and the bench takes about 6 to 8 minutes a corner, so the dqs_delay and deskew benches set it for all their runs.

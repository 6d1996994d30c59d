Logic bench past its time in CI
===============================

In the whole CI run the logic bench (``tb/logic_bench.py --jobs 4``) had not finished after 20 minutes of wall
time, and its last whole run alone had taken 3,476 CPU seconds. Almost all of it is the byte model: a progress
trace of one training at tt showed 30 to 43 ms of CPU for every burst read, and about 0.3 ms for an idle clk
cycle. Training read about 2,640 bursts, 1,770 of them in fine timing, and the window check read 64 to 126 points
of seven bursts on top.

Fine timing now reads the line at deskew 16 only, and keeps the coarse edges at deskew 0 and 31 for a bit with no
whole window there, which cuts 896 bursts. The window check reads a point only when its walk reaches it (44 points
in spread_reads, same verdicts). A trial of the earlier sequencer with four reads a point instead of seven left
bit 6 of spread_reads 46.7 ps from its middle against 31.5 ps, where seven reads pass, so the runs stay at seven
reads. The idle cycles that the new VREF waits add cost almost nothing.

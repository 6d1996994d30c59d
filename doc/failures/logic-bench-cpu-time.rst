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

The bench is still over its budget of 10 CPU minutes: ``signoff sim signoff/damrx.toml logic --corner tt``
(2026-12-20) took 1,048 and 1,245 CPU seconds in two runs at different loads of the shared machine. Each case now
prints its own CPU time, taken from the simulator process alone, and a training case costs 29 to 66 CPU s, with
the window check adding about 50 points of seven bursts. A throwaway bench with only the byte model and the DRAM model read 1,750
bursts in 36.9 CPU s (21 ms a burst), where a whole training of about 1,760 bursts took about 50 s under the same
load, so the byte model is about three quarters of every training. A training cannot get under 20 CPU s while a
burst costs more than about 8 ms in the model. Three changes were tried:

1. Trainings that are the same (phase_0 and the m case at the trained m are spread_reads without its checks) are
   simulated once and judged on the run with the most checks. This saves two of 28 trainings.
2. The VREF scan that looks for a code opening a closed bit reads three bursts a point instead of seven, because
   coarse timing reads the chosen code again at seven. The closed case went from 99.3 to 53.3 CPU s.
3. Dropping the fine sweep at deskew 16 and refining from the coarse centres saved 448 bursts a training (about a
   quarter), but one_late then trained bit 0 to deskew code 31, so it was not kept.

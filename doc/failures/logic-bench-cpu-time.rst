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

The CI run on commit f78d980 then measured 1,210 CPU s with ``--jobs 4``, against a budget of 600 CPU s and
5 minutes of wall time. A burst still costs about 21 ms in the byte model, so we looked for bursts that training
can leave out without moving a window edge. Each trial ran the spread case on the tt, ss and ff files of
tests/cases and target_3, target_6 and one_late on the tt file, all with the window check (``tb/tb_train.sv``
with ``+centre_check=1``, 2026-12-21). Training read about 1,760 bursts before.

4. Fewer reads a point in coarse timing, with 3, 4 or 5 reads in all three sweeps, or 4 in the sweeps at deskew 0
   and 31 only. Training read 1,344 to 1,470 bursts, but DQS and deskew codes moved at every corner, and with 4
   reads at deskew 0 and 31 target_6 put bit 7 42.2 ps from its window's middle (limit 24.9 ps).
5. Four reads a point in the fine sweep at deskew 16, on every other code. Training read 1,440 bursts, and
   target_3 put bit 6 26.3 ps from its middle (limit 24.9 ps).
6. No fine sweep at deskew 16, with the last sweep started from the coarse centres. Training read 1,312 bursts,
   and on the ff file bits 3 and 4 ended 86 and 89 ps from their middles, as in the third trial.
7. The last sweep reading two codes ahead and the code in between only where some bit's verdict changed. Training
   read 1,221 to 1,389 bursts with every check met, but codes moved by one or two steps in most cases (VREF 30
   to 28 in target_3). Leaving bursts out inside a sweep shifts the model's noise draws for every later point,
   so marginal points near an edge fall differently.

Two changes were kept. The fine sweep at deskew 16 now reads every other code with seven reads, like coarse
timing, because only the last sweep sets the final codes (1,536 bursts, every check met). The last sweep stops a
quarter UI past the DQS code once every bit fails, because no window that starts later can be taken. That stop
comes after every point the refine step uses, so all VREF, DQS, deskew and slip codes stayed exactly as they were
in the six cases, and it saves up to 217 bursts when the DQS code sits low on the line. The bench also writes no
trace file, since nothing reads it there, its reset and ref_clk stop come 1,000 cycles into training instead of
3,000 and 2,500, and the m cases start as soon as the base case shows m.

Note that the window check's figures move by a few ps between runs with the same codes, for the same reason as in
the seventh trial. With the spread skews on the tt file, bit 5 was 11.6 ps from its middle with and without the
stop, and bit 3 was -0.3 ps without it and 8.5 ps with it, on the same codes.

With both changes the whole bench took 918 CPU s and 250 s of wall time with ``--jobs 4``, and 928 CPU s and
481 s with ``--jobs 2`` (``python3 tb/logic_bench.py``, 2026-12-21, failures = 0 in both). It is still over its
budget of 600 CPU s. Trainings now read 1,235 to 1,536 bursts, and the window check adds about 330 to each of its
11 cases, so the rest has to come from a cheaper burst in the byte model. The sign-off configuration keeps
``--jobs 4``, which holds the wall time under 5 minutes.

Cut windows placed with the line's mean step
============================================

In the whole logic bench run of 2026-12-20 (``tb/logic_bench.py --jobs 2``), target_7 (bits alternately at -100
and +100 ps, strobe 547 ps late) trained at DQS code 0 and left bits 1 and 7 22.4 and 20.7 ps late of the middles
of their windows, against limits of 16.7 and 15.6 ps. At code 0 the refining sweep sees only the upper edge of
these windows and places each middle half the window's width below it, in DQS codes. That width was measured
near the middle of the line, where a code is 11.2 ps, while the first six codes of the line are 4.8 to 10.2 ps
(7.8 ps on average, on the tt parameter file in tests/cases at the time). Half a window is then about 35 ps short in delay, which
matches the sign and size of the error. This stays open. A fix must measure the cut side of the window itself,
for example by stepping every deskew down at DQS code 0 as the bench's window check does.

On the tt parameter file made on the one-shot lines, target_7 trains at DQS code 17 and passes, but bit 7 still
fails in target_3 and target_6, 45.4 and 30.4 ps from its middle against 29.0 and 18.5 ps (whole bench of
2026-12-20 with ``--jobs 1``). In the alternating cases bit 7 has one neighbour, 200 ps away in time, and its
window is soft at both ends (390 to 455 ps wide from run to run against 340 ps for the other bits). The refining
sweep and the bench's check then place its edges up to 45 ps apart. This is open.

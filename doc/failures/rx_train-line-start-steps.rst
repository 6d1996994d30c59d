Cut windows placed with the line's mean step
============================================

In the whole logic bench run of 2026-12-20 (``tb/logic_bench.py --jobs 2``), target_7 (bits alternately at -100
and +100 ps, strobe 547 ps late) trained at DQS code 0 and left bits 1 and 7 22.4 and 20.7 ps late of the middles
of their windows, against limits of 16.7 and 15.6 ps. At code 0 the refining sweep sees only the upper edge of
these windows and places each middle half the window's width below it, in DQS codes. That width was measured
near the middle of the line, where a code is 11.2 ps, while the first six codes of the line are 4.8 to 10.2 ps
(7.8 ps on average, tt parameter file in tests/cases). Half a window is then about 35 ps short in delay, which
matches the sign and size of the error. This is open. A fix must measure the cut side of the window itself, for
example by stepping every deskew down at DQS code 0 as the bench's window check does.

target_4 fails on bit 7 alone, 34.0 ps from its middle against 27.3 ps, with its whole window on the line. Its
window is soft at both ends (390 to 455 ps wide from run to run against 340 ps for the other bits), and the
refining sweep and the bench's check place its edges up to 45 ps apart. This is open too.

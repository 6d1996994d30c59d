Islands of passes beside a window
=================================

In the whole logic bench run (``python3 tb/logic_bench.py``, 2026-12-20) two target cases failed on bit 7, with
the bits alternately at -100 and +100 ps. target_3 ended bit 7 45.4 ps from the middle of its window against a
limit of 29.0 ps, and target_6 30.4 ps against 18.5 ps. Bit 7's window came out 390 to 455 ps wide from run to run,
where the other bits showed about 340 ps.

The window itself was not soft. Printing every point of bit 7's walk at seed 1 showed a short island of three to
five passing points 40 to 80 ps below the window, with a gap of three or four failing points to it (bits 0, 4 and 6
show such islands too). The sequencer confirmed a level after four points, so an island with a gap of three
joined the window and one with a gap of four did not. Which of the two happened depended on the code steps at that
place on the line (DQS step 7 is only 4.8 ps). The rule was also lopsided. A rising edge went to the first of four
passes and a falling edge after the last lucky pass, so in a mixed stretch the middle leaned late. The window
check of the bench walked outward until four fails and kept every lucky pass on both sides, so it measured a
different window from the one the sequencer saw. In target_6 the refining sweep did see bit 7's window correctly,
but its middle was 4.5 DQS codes from the target, and residuals beyond 4 codes were thrown away.

Both edges of a window now sit at the outer ends of its outermost solid runs of passes, six points in a row in
fine timing and four in coarse timing, and a window still ends at four fails in a row. The window check of the
bench uses the same rule and walks on through the deskew beyond both ends of the line. The refining step takes
a residual up to a quarter UI, and a coarse edge is put against the real first point of its four (it was 1.5
codes late). In the whole bench run after these changes (``python3 tb/logic_bench.py --jobs 2``, 2026-12-20)
every case passed, and bit 7 ended -0.5 ps (target_3) and -8.8 ps (target_6) from its middle, with every bit of
both cases measured. At seeds 2 and 3 the same two cases passed too, with bit 7 within 17.5 ps of its middle.

Model and lane benches over their CPU budget
============================================

The CI budget is 4 CPU minutes a corner for the model bench, with at most 3 for the characterisation, and 15 CPU
minutes and about 15 minutes of wall time a corner for the lane bench. Before this round the model bench took about
9 CPU minutes at tt (455 s of characterisation and 33 s of training, ``signoff sim signoff/damrx.toml model --corner
tt``, 2026-12-20) and the lane bench 27 to 33, with its transistor deck at 8.3 to 9.9 CPU s a bit.

Where the time goes
-------------------

ngspice's own statistics (``rusage all``) on the lane's first 20 ns at tt show the cost. Parsing and expanding the
kit's subcircuits takes 5 to 10 s a deck. The lane's operating point needs dynamic gmin stepping, 344 iterations
and 54 s under the default solver. After that every time point costs about 40 ms, three quarters of it device
evaluation, and the 10 ps longest step sets most of the steps, so the deck costs about 5 s for every simulated
nanosecond. The characterisation decks that place the whole lane or its front cost the same per step, and the
lines deck takes over 15,000 steps for its 136 ns.

What was kept
-------------

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Change
     - CPU before and after
     - Figures before and after
   * - KLU in the data, strobe, lines and lane decks
     - lane's first 20 ns 226 to 126 s (factoring and solving 50 to 12 s), strobe 142 to 100 s, data 90 to 62 s
     - the same steps (2401 in the lane's 20 ns), clock edges within 0.01 ps, step responses within 1e-7 V
   * - VREF levels from one dc sweep of the ladder alone
     - 57 s to 24 s and 10 s
     - every level, the gain, settling and tau unchanged
   * - Lines deck at a 15 ps longest step in place of 10 ps
     - 59,853 to 46,579 Newton iterations, 194 to 138 s
     - tables within 1.4 ps, line_repeat within 0.45 ps, nothing pooled
   * - Strobe deck's operating point by source stepping where Newton fails (gminsteps=0)
     - at ff 232 to 104 s, unchanged at tt and ss
     - at ff the same strobe path to 0.01 ps and the same training (skipping Newton's own iterations as well moved
       the path by 1.9 ps, so they are kept)
   * - Decks two at a time
     - none (wall time only)
     - none

CPU times on the shared machine vary by about 20% from run to run (two trainings of the same bench and parameter
file took 35.7 and 46.3 s), so a saving is only taken as shown where the steps or iterations fall as well.

What was tried and not kept
---------------------------

All on the lane's first 20 ns at tt against KLU with a 10 ps longest step, except the data deck.

.. list-table::
   :header-rows: 1
   :widths: 40 30 30

   * - Setting
     - Cost
     - Clock and write edges, or figures
   * - 20 ps longest step
     - 1863 of 2401 steps, no CPU saved
     - up to 8.4 ps later
   * - 15 ps longest step
     - 1985 steps, no CPU saved
     - 3.3 to 4.2 ps later
   * - reltol=2e-3
     - 4% fewer iterations
     - within 0.23 ps
   * - bypass=1
     - transient 11% shorter, operating point 35 against 23 s
     - iterations changed, not kept for the small gain
   * - Data deck at a 40 ps longest step
     - 2699 of 2975 steps, no CPU saved
     - step responses moved by up to 4 mV
   * - 64 VREF operating points as one dc sweep of the whole front
     - the same 9400 iterations
     - the same
   * - VREF ladder sweep at ff with itl2=200, or with rshunt=1e12
     - gmin stepping at all 64 codes either way, 60 and 43 s
     - levels within 2 uV
   * - Strobe deck at ff with itl1=500
     - gmin stepping after the 500 iterations all the same, stopped
     - none
   * - The model's line sum with one running index in place of three
     - training at tt and ss 35.7 to 49.8 s either way
     - the same printout and trace

A shorter strobe deck (six periods in place of eight) or shorter slots in the lines deck were not tried. Both
change what the figures average over, and three-period slots would leave the falling edge at code 63 inside the next
slot's code change at ss.

Where it stands
---------------

After these changes the lane bench took 17.7, 14.8 and 20.3 CPU minutes and 14.7, 13.0 and 16.2 minutes of wall
time at tt, ss and ff (``signoff sim signoff/damrx.toml lane --corner CORNER``, 2026-12-20, one at a time on the
shared machine), with every lane row met. Its transistor deck costs 4.6 to 4.8 CPU s a bit. A repeat at tt on a
quieter machine, after the strobe deck's change, gave the same figures in 12.9 CPU minutes and 11.0 minutes of wall
time (3.8 CPU s a bit, 254 s of characterisation). The model bench took 5.8 CPU minutes at tt and 7.0 at ff on its
own (313 and 386 s of characterisation), and its stage of the lane runs 5.0 to 10.4. At ff every point of the
ladder's sweep needs gmin stepping, and so did the strobe deck's operating point until it was given source stepping
after those runs.

The model bench stays over its budget at every corner, and the lane bench over its own at ff and on a crowded
machine. Meeting them needs a cheaper deck for the strobe path (it places the whole lane for 16 ns), a lines deck
with fewer steps, and a ladder sweep that converges without gmin stepping at ff.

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

Second round
------------

The CI run on commit f78d980 gave 297 to 417 CPU s of characterisation a corner and 43 to 45 s of training, against
a budget of 170 s for the characterisation and 4 CPU minutes for the whole model bench. We measured each deck once
more with ``rusage everything``, one deck at a time under signoff's start-up file, on the tt decks of
``signoff sim signoff/damrx.toml model --corner tt`` and ``lane --corner tt`` (2026-12-21, before and after the
changes below, on a loaded machine).

.. list-table::
   :header-rows: 1
   :widths: 16 28 28 28

   * - Deck
     - Time points before and after
     - Newton iterations before and after
     - CPU s before and after
   * - strobe
     - 1742, 1742
     - 6643, 6642
     - 89.0, 98.2
   * - lines
     - 11034, 8417
     - 46579, 35436
     - 128.7, 99.6
   * - data
     - 2975, 2975
     - 11780, 11780
     - 66.5, 66.6
   * - vref
     - 1528, 1228
     - 3981, 3381
     - 21.5, 23.2
   * - bias
     - 10366, 5205
     - 42546, 21173
     - 10.0, 6.6
   * - driver
     - 10068, none
     - 27897, none
     - 20.5, 3.4

Parsing and expanding the kit's subcircuits takes under 8 s even for the whole lane. The strobe and data decks
spend their time in the transient, at about 50 and 22 ms a time point, and the longest step sets most of their
points.

We kept four changes. The driver deck is the driver bench cut after it prints its codes, which are all the model
reads, so its 1 ps edge transient is gone. The bias run ends at 1 us and the VREF step at 1.2 us, still more than
twice the longest settling at ss, and the parameter file at tt moved by a few microvolts and femtoseconds with the
same training. The lines deck steps its codes every three strobe periods in place of four. It now times the
falling edge of a slot's first period and the rising edge of its second, and the deskew code follows the DQS code
by 0.6 ns, so that the timed rise clears the first line at ss before the next code change. That moved the tables
at tt by up to 2.8 ps (DQS) and 2.0 ps (deskew), and line_repeat_ps from 15.1 to 17.2 ps at tt and from 14.4 to
23.4 ps at ss. The trained codes at tt moved by one DQS code and one to three deskew codes with the same strobe
path in the lane (3018.82 against 3018.80 ps). At ss the lane's bit kept its codes, and at ff its deskew code
moved by one (lane strobe path 2856.0 against 2847.4 ps), with 0 errors in 128 bits at every corner.

The byte model's rewrite for Icarus (constant indices, work values in real arrays, no ``$rtoi``) halved the
training with the same printout and trace at every corner.

The characterisation stays over its budget. The strobe deck places the whole lane for 16 ns at a 10 ps longest
step and the data deck the front for 40 ns at 20 ps, and coarser steps moved the lane's edges by 3 to 8 ps and the
step responses by up to 4 mV in the first round. A shorter strobe deck (six periods) would change what the strobe
figures average over and leave one write clock edge, and it was not tried.

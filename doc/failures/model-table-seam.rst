DQS table fell at a segment seam at ff
======================================

At ff the model refused its own parameter file ("DQS delay table not monotonic at code 56"), so training never
started and the lane bench stopped before the transistor lane. The table fell from code 55 to code 56 by 0.6 ps on
the rising edge and 0.4 ps on the falling one with the lines deck at a 10 ps longest step, and by 6.0 ps with it at
25 ps (``signoff sim signoff/damrx.toml lane --corner ff``, 2026-12-20, both runs). Code 55 is built from the
binary shares measured at the lowest and highest segments, while code 56 is measured directly, and at ff the step
across that seam is small. The lines' memory of earlier codes (the repeated code 0 came back 17.9 ps off) is far
larger than the fall.

The lines deck keeps its 10 ps step, and the table is now made monotonic by pooling adjacent codes that fall about
their mean. The largest move is printed as ``table_pooled_ps``, and the model still checks that every table rises.

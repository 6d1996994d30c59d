Delay lines remember their earlier codes
========================================

In the characterisation's lines deck at tt, code 0 measured at the start and again after stepping through the other
codes gave delays 8.8 ps apart in the DQS line and 7.8 ps apart in the deskew (17.6 ps on the whole rising path),
and every check code measured late in the run sat 8 to 14 ps above the table built from the early slots (scratch
runs of ``model/characterise.py`` at tt). A run of the same deck with both codes held at 0 for 130 ns moved by
0.2 ps in the DQS line and 0.6 ps in the deskew, so the settled bias start holds and the lines themselves carry
the history: a load unit that was on and is switched off keeps charge on its plate for longer than a slot. Training
steps the codes between bursts, so the delay at a code depends on the codes before it by up to about one step.
A straight-line correction in time was tried and taken out again, because the cause is not time. The tables keep
the delays as measured, the bench prints the code-0 difference as ``line_repeat_ps`` and the worst check code as
``table_miss_ps``, and this is open with the lines.

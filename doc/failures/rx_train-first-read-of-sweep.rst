First read of a sweep taken as a window edge
============================================

With bits alternately at -100 and +100 ps and the strobe moved by half a UI, the refining sweep of fine timing
(DQS code 19, each bit at its new deskew) found a rising edge between codes 0 and 1 on bits 0, 1, 2 and 5, and
moved bits 1 and 5 by one and two deskew codes on windows that were in truth cut off at code 0 (``tb/tb_train.sv``
with ``+centre_check=1`` on the tt parameter file). The first read of every sweep follows the largest code change
of the sweep, and it failed where the rest of the window passed. An edge now needs the old level at some code after
the first, so a level seen only at the first code of a sweep makes none. The same case then ended with no bit moved
by the refining sweep.

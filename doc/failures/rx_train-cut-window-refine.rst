Refining sweep with a window cut at code 0
==========================================

Once centring took the earliest wrap, the DQS code of the target cases moved near the start of the line. In a
trial with runs of four reads a point, target_5 (bits alternately at -100 and +100 ps, strobe 390.6 ps late)
trained at DQS code 12 and left bit 7 52.1 ps from the middle of its window against a limit of 23.8 ps
(``tb/tb_train.sv`` with ``+centre_check=1``). The refining sweep saw only the upper edge of bit 7's window,
because its lower edge lay below DQS code 0, so the bit kept the deskew that the ratio gave it. The refining sweep
now places such a window from its one edge and half the width that fine timing measured for the bit. With seven
reads a point, target_5 then ended bit 7 14.7 ps from its middle and target_4 passed too.

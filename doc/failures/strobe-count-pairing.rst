Strobe bench paired edges by count
==================================

The strobe bench timed the path from the fifth and ninth amplifier edges after the preamble to the fifth and
ninth slicer clock edges. At ss with DQS code 63 the first pulse after the idle strobe never reached the clock, so
every pair was one tCK off. The bench reported a joint reach of 2665 ps, against 1401 ps from the DQS line and
deskew ranges, and m = 5 where the true value was 4 (strobe bench in the signoff run of 2026-12-20). Its write-edge
check counted clock edges from the first one that came out, so a burst framed one strobe edge late read clean.

The measurement moved to Python (``post.py strobe``). It counts the pulses at the amplifier while the gate is open
and at the slicer clock, pairs them from the end of the burst, where the lines run steadily, and reports a pulse
that never came out as lost. Each write edge is traced to the clock edge before it and from there to the pulse
sent, and must come from the third, seventh and eleventh rising edge sent.
With the first lane's lines at ss the bench then read a joint reach of 1385 ps, against ranges of 927 and 466 ps,
four pulses lost at DQS code 63, and each burst at DQS code 63 framed one strobe edge late, also in one run where
the first clock pulse came out but was too narrow for the divider (``signoff sim signoff/damrx.toml strobe --corner
ss`` of 2026-12-20).

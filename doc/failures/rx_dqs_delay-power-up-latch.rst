Output latch up in either state
===============================

At ss the dqs_delay bench paired every rising output edge with the wrong input edge, and the first pulse width came out negative (``ngspice -b t1_ss.sp`` in the rx_dqs_delay scratch folder). The operating point had put the output latch high, so the first rising strobe edge made no edge and the first falling one made the first output edge. A weak keeper on the low side alone was not enough, because the off leakage of the set PMOS then held a high node up. The latch now keeps its high state only on its own capacitance for the half period, and a 0.5 uA bleed from vbn takes it low when the strobe rests, so it has one DC state and comes up low.

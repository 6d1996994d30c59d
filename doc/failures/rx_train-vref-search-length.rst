Linear VREF search too slow for the training budget
===================================================

The first complete training of eight bits took 17,593 word clocks against the specification's 20,000
(``tb/tb_train.sv`` on a stand-in byte model used before the real-number model existed, skews spread from -100 to
+100 ps). The VREF search and the last VREF check each stepped the code one at a time outward from the start until
two codes in a row failed, and each read waited 40 clk cycles for VREF to settle, so the two searches took 4,375 and
4,380 word clocks. Both searches now find the ends of the passing range by bisection between the starting code and
the ends of the ladder (about thirteen reads each), and a full scan is kept only for a starting code that fails. The
same case then trained in 10,322 word clocks.

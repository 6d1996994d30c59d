Deskew-to-DQS ratio from wrapped edge codes
===========================================

Training on a stand-in byte model that the testbench used before the real-number model existed, whose deskew step is
15.4 ps against a DQS step of 13.5 ps (a ratio of 1.14), measured a ratio of 0.80 (``tb/tb_train.sv`` on that
stand-in, skews spread from -100 to +100 ps), and bits that the fine sweep could not centre alone were placed up to
seven deskew codes from their centres. The ratio step pairs each window edge of the sweep at deskew 16 with the same
edge 7 to 32 DQS codes later at deskew 0. The sum of a 6-bit code and the least shift wrapped for edges above code
56, which paired an edge at code 59 with one at code 31 as a shift of 36. The comparisons are now made on 7 bits.
The same run then measured 1.15, and the windows of every bit, found afterwards by the bench along its strobe delay,
had their middles within 19 ps of the trained codes.

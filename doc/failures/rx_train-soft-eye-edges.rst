Soft eye edges with short sweep reads
=====================================

With one bit at +100 ps and seven at -100 ps, training on the byte model at tt left bits 6 and 7 58 and 26 ps from
the middles of their windows, against limits of 25 and 23 ps (``tb/tb_train.sv`` with ``+centre_check=1`` and runs
of five reads a point). The early side of these eyes closes slowly: bit 6 passed now and then from 270 to 400 ps of
strobe delay, so where a sweep put that edge depended on the luck of each read. Each sweep point now reads a run of
seven bursts and judges 104 samples a bit, which moves the edges to where errors rise steeply. The centring check of
the bench reads its windows the same way. The three skew cases then ended every measured bit within 12 ps of its
middle, and training took 10,664 word clocks.

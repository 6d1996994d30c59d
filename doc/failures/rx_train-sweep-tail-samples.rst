Timing sweep judged samples beyond the burst
============================================

The first training runs on a stand-in byte model that the testbench used before the real-number model existed
(``tb/tb_train.sv``, skews spread from -100 to +100 ps) found no window on six of the eight bits at VREF code 32,
while bits 2 and 5 passed at every DQS code. During the sweeps the FIFO frames with a slip of 8, and a run of three
bursts then holds the data from stream index 8 - m to 55 - m, so with the strobe m UIs late the last m samples of
the third word lie past the burst. The DRAM drives DQ low there, and the self-synchronising check counted those
samples: on most bits they broke the check at every code, and on bits 2 and 5 the PRBS7 sequence happens to continue
with zeros. The checker now takes a mask, and the sweeps and the VREF search leave the last eight samples of a run
out of the check. The runs that followed found every window.

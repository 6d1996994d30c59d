Slow settling of the reference diode node
=========================================

With 6 pF on vbn_dly behind 5 kohm the loop itself settled in 200 ns, but vbn_raw and vbn_dly crept to their final value with a time constant of 88 ns, so the current reached 0.1% of its settled value only after about 800 ns at ff (bias bench with a waveform dump, ``ngspice -b run.sp`` in the bias scratch folder). The long run of the dqs_delay bench was then still settling when it was sampled, and the start check read 1.7 ps at ff. The 40 uA diode has to charge every decap on the line by itself. We went to 3 pF, which the shorter sources allow because they kick vbn four times less, and the bias bench now settles in 270 to 420 ns (signoff sim signoff/damrx.toml bias at tt, ss and ff).

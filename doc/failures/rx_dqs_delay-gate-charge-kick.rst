Source gate charge moving vbn during a burst
============================================

The first pulse after idle came out 22 ps short at code 63 at tt and 26 ps short at ff with the first one-shot line (``signoff sim signoff/damrx.toml dqs_delay --corner ff`` and a waveform run of ``t1_tt.sp`` in the rx_dqs_delay scratch folder). vbn_dly rose by 7 mV in the first period of a burst and stayed there, so every edge after the first ran on about 5% more current. A W=54 L=0.5 source holds about 19 fC more gate charge in triode, with its tail at ground between edges, than in saturation during a ramp, and with several cells running at once the difference lands on vbn. A 2 pF decap in the line only took the shift to 5 mV, and steering the source current to vdd between runs held the tail up but added 110 ps at code 0 and 2.8 mA of static current. We raised the reference to 40 uA with 5 kohm in the filter, which took the shift to 4 mV, and shortened the sources to L=0.25 with the same W/L, which cuts the channel charge by four. The first-pulse loss is now 15 ps at tt and ss and 20 ps at ff at its worst code.

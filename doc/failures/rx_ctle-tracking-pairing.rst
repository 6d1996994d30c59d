Tracking bench paired pad and output crossings by order
=======================================================

The first run of the tracking bench timed from the pad crossings stopped at tt with "the arrivals do not follow
the launches one for one" (``signoff sim signoff/damrx.toml tracking --corner tt``). The post script still used
the delay matcher of the driver-referenced bench, which takes the first output crossing as the first input
crossing's and needs every delay to be positive. With 10 dB of channel loss at 800 MHz the DQ pad crossing against
VREF moves with the pattern, and after a long run the slow tail at the pad reaches VREF well after the equalised
output has crossed. At tt the delays from the DQ pad crossings to the CTLE output crossings ran from -243 to
+191 ps over the PRBS7 pattern. The script now pairs each input crossing with the nearest output crossing of the
same direction, which are at least two UIs apart, accepts negative delays, and fails on an output crossing that
has no input crossing.

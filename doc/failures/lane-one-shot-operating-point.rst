One-shot cells fired by the operating point
===========================================

The transistor lane at tt with the one-shot lines compared 144 bits with 68 errors (``signoff sim signoff/damrx.toml lane --corner tt``, 2026-12-20). The slicer clock rose at 1.87 ns, before any strobe edge, and stayed high until the first falling strobe edge at 9.1 ns, so the first rising edge of the preamble made no clock edge, the stand-in code rule paired the clock edges one strobe edge late and chose the wrong bit slip. A waveform run of the lane's first 4 ns (``ngspice -b lane.sp`` in the lane scratch folder) showed the first cells of the DQS line and the deskew starting with done at 0.84 V: the operating point had landed on the balanced point of the loop through the run latch, the ramp and the reader, and leaving it fired the cell and set the output latch. A .nodeset on the run latches did not move it. rx_lane now starts every run latch and output latch idle with .ic lines, and the same run then shows no edge before the strobe. In silicon the bleed on each output latch clears such a state within the half microsecond that the bias takes to settle.

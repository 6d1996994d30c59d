Starved-inverter chain too long for the insertion budget
========================================================

A chain of current-starved inverters, each with a strong PMOS reset, an NMOS-starved discharge, a reader and a driver, times one strobe edge per cell and resets every ramp from the rail, so it has no first-pulse error. Four such cells with 32 load units each gave 646 ps at code 0 at ss and ranged 1.08 ns at tt (``ngspice -b chain2_ss.sp`` in the rx_dqs_delay scratch folder), about 160 ps a cell, and the reset edges grew from 116 to 300 ps with the code at tt, so the untimed edges carried a transistor-dependent share of the range. The DQS line and the deskew would need eight to twelve such cells, well over the 550 ps budget. We moved to one-shot ramp cells, two a side in the DQS line and one a side in the deskew, where every edge passes three gates and one ramp per cell.

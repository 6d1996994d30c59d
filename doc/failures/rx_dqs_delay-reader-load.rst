Unequal reader loads at the segment boundaries
==============================================

The first one-shot line gave a 25 ps step from code 7 to code 8 and 24 ps from 23 to 24 at tt (25-code sweep at tt, ``ngspice -b runB.sp`` in the rx_dqs_delay scratch folder), while the binary steps were 8 to 14 ps. The first cell's reader drives the second cell's trigger and the last cell's reader drives nothing, and a reader with more load answers a slow ramp later, so a unit on the first cell weighed about 15% more than one on the second. The last cells' readers now carry a dummy trigger load, and the same sweep gives 15.7 ps at code 8 and 16.0 ps at code 24.

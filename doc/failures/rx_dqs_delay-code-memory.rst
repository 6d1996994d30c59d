Lines remember earlier codes
============================

Code 0 of the DQS line read about 9 ps slower after the other codes had been swept than at the start of the sweep, where the sweep changed the code in the middle of a running strobe. With the sweep that changes the code between bursts, as the logic does, code 0 read 2.25 ns after code 63 is still 2.96 ps off code 0 after the settled start at tt, and 2.45 ps off 25 ns later (dqs_delay bench at tt). The deskew shows 1.98 and 1.88 ps.

A scratch deck held code 0, then code 63 and then code 0 again for four and eight 5 ns slots at tt (``mem.sp`` in build/work/mem). It showed two causes. The plate of a unit that is switched off takes part of its switch's channel and overlap charge, and sits 41 mV (a segment unit) to 100 mV (a binary unit) above vdd afterwards. Only leakage can take that charge away, and the plates had not moved by 0.1 mV after 40 ns. It changes the junction capacitance that an off unit leaves on the ramp. Also, vbn_dly fell by 1 mV while the line ran at code 63 and came back with a time constant of about 50 ns, since the longer runs at large codes change the source gate charge that the cells return to vbn_dly. Code 0 read 656.7 ps on the rising edge and 649.9 ps on the falling edge right after code 63, against 654.4 and 640.5 ps before, and 655.6 and 646.1 ps 35 ns later.

Over the corners the dqs_delay bench reads 2.9 ps at tt, 1.9 ps at ss and 4.5 ps at ff, and 2.0 and 4.2 ps at ss cold and ff hot (2026-12-20). Neither effect settles in a time that the logic could wait for between sweep steps, and both stay under half a step. So we bound them instead. The code_return rows hold the code-0 delay 2.25 ns after the largest code to within 5 ps of the settled start, under half the smallest mean step, so that no code reads as its neighbour because of the codes before it.

Lines at code 0 over the insertion budget
=========================================

At ss the DQS line at code 0 is 792 ps and the deskew at code 0 is 524 ps (``signoff sim signoff/damrx.toml dqs_delay --corner ss`` and ``deskew --corner ss``, 2026-12-20), 1.32 ns in all against the 550 ps that the budget gives both lines. The budget assumes that the fixed delay of the lines is little more than their fixed ramp capacitance, but every cell also passes three gates (run latch, its inverter and the reader) and each line ends in its own latch and buffer. Three designs were tried. A chain of four starved cells with PMOS resets gave 646 ps at ss for the DQS line alone and would need twelve cells for both lines. The first one-shot line gave 716 ps at ss for the DQS line with a reference that drifts during bursts. The present one-shot line with short sources and a settled first pulse gives 792 ps. The ranges meet their budget (738 and 281 ps at ss), the fixed capacitance on a ramp node is about a fifth of the switched capacitance at the largest code, and the strobe path's length at the largest codes is left to the strobe bench. The miss stays open.

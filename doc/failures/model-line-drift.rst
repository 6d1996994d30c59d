Delay lines drifting during the lines run
=========================================

In the characterisation's lines deck at tt, code 0 measured at the start and again at the end of the run gave
delays 17.6 ps apart on the rising edge and 10.4 ps on the falling edge, about 90 ns later (scratch runs of
``model/characterise.py`` at tt). Every check code measured late in the run sat 8 to 14 ps above the table built
from the early slots, so the lines slow down steadily while the strobe runs. The deck starts rx_bias from node
voltages settled in a 2 us run of the bias block alone, and it is not yet known whether the bias or the load
units' plates move. The tables are taken back to the middle of the run along the straight line through the two
code-0 slots, which leaves 9 ps at the worst check code, and the bench prints the difference as
``line_repeat_ps``. This is open.

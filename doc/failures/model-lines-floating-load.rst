Lines deck passed no edge with the VREF load left floating
==========================================================

After the byte's lumped VREF load (seven filters and CTLE gates) was added to rx_lane, the characterisation's lines
deck at tt saw 104 strobe edges at its input and none at strobe_delayed, clk or clkb, and stopped with "arrivals
must be a non-empty list of finite numbers" after 195 s of CPU (``signoff sim signoff/damrx.toml model --corner
tt``, 2026-12-20). The deck cuts the VREF ladder and its resistor out of the lane, which left the load's capacitor
and gate on a net of their own. The operating point then went through failed gmin and source stepping ("singular
matrix: check node xl.vref_load"), and the lines started dead. The data deck had the same warning on the deskew's
wire load.

The cut subcircuits now drop every capacitor and gate load that is left on a net with no DC path. The lines deck at
tt then gave the full tables (DQS range 741 ps, deskew 252 ps).

clk and clkb part by more than 5 ps at ss cold
==============================================

The deskew's clk and clkb parted by 5.22 ps at ss, -40 C and 1.71 V and by 5.0 ps at ss, against 5 ps (``signoff sim signoff/damrx.toml deskew`` at both, 2026-12-20). The split was mostly a duty difference and not a delay. clkb fell 2.1 ps before clk rose and rose 3.8 ps after clk fell at tt, and the half-difference of the two was close to -3 ps at tt, ss and ss cold, while their mean moved between -1.8 and +1.5 ps over the corners.

The clkb_pre inverter sets clkb's duty against the transmission gate on the clk side. A scratch check run of the deskew bench at codes 31, 0, 15 and 16 (``skew.sp`` in build/work/mem, started from each corner's settled bias) gave these worst splits:

.. list-table::
   :header-rows: 1

   * - clkb_pre inverter, PMOS/NMOS, um
     - tt
     - ss
     - ss cold
     - ff
     - ff hot
   * - 5/1.75 (before)
     - 3.9
     - not run
     - not run
     - not run
     - not run
   * - 4.4/2.0
     - 2.7
     - not run
     - not run
     - not run
     - not run
   * - 4.6/1.9 (kept)
     - 1.1
     - 2.3
     - 2.4
     - 1.2
     - 2.7

The 4.4/2.0 inverter moved each edge pair by 4.6 ps and overshot, so we took two thirds of that move.

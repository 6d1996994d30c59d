* rx_dq_front: DQ CTLE with its slicer pair and its own VREF filter
.subckt rx_dq_front dq vref clk clkb vbp d_even d_odd vdd vss

* VREF filter
* The CTLE's neutralization leaves up to about 8 fC of kick a DQ edge, mostly in the bits after each
* transition. The filter capacitor turns that into under 2 mV, and the resistor keeps the other bits'
* edges and the mux off this node.
XRF vref vref_filtered vss sky130_fd_pr__res_high_po w=0.35 l=5 $ 5.9k, 30 ns with CF
XCF vref_filtered vss sky130_fd_pr__cap_mim_m3_1 W=25 L=25 m=4 $ 5 pF
Cw_vref_filtered vref_filtered vss 8f

Xctle dq vref_filtered outp outn vbp vdd vss rx_ctle

* even and odd slicers
Xslicer_a outp outn clk d_even d_even_b vdd vss rx_slicer
Xslicer_b outp outn clkb d_odd d_odd_b vdd vss rx_slicer

* The DQS amplifier drives the squarer, so this side carries an idle squarer to keep both CTLE
* loads, and therefore both delays, equal.
Xload_squarer outp outn load_out load_outb vdd vss rx_dqs_squarer

* wire estimates, 60 um of 0.3 um metal 2 each
Cw_outp outp vss 12f
Cw_outn outn vss 12f
Cw_even d_even vss 6f
Cw_odd d_odd vss 6f
.ends rx_dq_front

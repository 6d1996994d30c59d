* rx_ctle: source-degenerated PMOS CTLE against VREF

.subckt rx_ctle inp inn outp outn vbp vdd vss

* tail sources
* Each tail is one device of 100 fingers, not m=100: the kit draws mismatch from the device's own area, so
* m= copies would share the spread of a single unit.
XMT1 source_p vbp vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=100 ad=29 as=29.58 pd=229 ps=233.58 $ 1 mA, 100 units of the bias reference
XMT2 source_n vbp vdd vdd sky130_fd_pr__pfet_01v8 W=200 L=0.5 nf=100 ad=29 as=29.58 pd=229 ps=233.58 $ matches MT1

* input pair
XM1 outn inp source_p source_p sky130_fd_pr__pfet_01v8 W=180 L=0.2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ W for 9.5 mS at 1 mA, L=0.2 for ro, well on the source for headroom
XM2 outp inn source_n source_n sky130_fd_pr__pfet_01v8 W=180 L=0.2 nf=36 ad=26.1 as=27.55 pd=190.44 ps=201.02 $ matches M1

* degeneration
XRS source_p source_n vss sky130_fd_pr__res_high_po w=2.85 l=3.65 $ 560 ohm, gm*RS/2 near 2.7 with 9.5 mS
XCS source_p source_n sky130_fd_pr__cap_mim_m3_1 W=38 L=38 $ 2.9 pF, zero near 110 MHz at tt

* loads
XRL1 outn vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ 400 ohm for 0.4 V at 1 mA, wide for the current density
XRL2 outp vss vss sky130_fd_pr__res_high_po w=5.73 l=5.77 $ matches RL1

* neutralization
* Each output feeds back to the other side's gate. On the VREF side this returns most of the charge
* that every DQ edge pulls through the gate of M2 (Cgs as its source follows DQ, and Cgd), which would
* otherwise land on the bit's VREF filter in phase with the data.
XCN1 inn outn sky130_fd_pr__cap_mim_m3_1 W=5.75 L=5.75 $ 70 fF, near Cgs/(gm*RL) + Cgd of M2, trimmed over corners
XCN2 inp outp sky130_fd_pr__cap_mim_m3_1 W=5.75 L=5.75 $ matches CN1

* wire estimates
CWSP source_p vss 5f
CWSN source_n vss 5f
CWOP outp vss 5f
CWON outn vss 5f

.ends rx_ctle

* rx_dqs_squarer: PMOS-input strobe squarer that idles low

.subckt rx_dqs_squarer inp inn out outb vdd vss

* local bias, about 12 uA at tt
XMB bias bias vdd vdd sky130_fd_pr__pfet_01v8 W=4 L=1 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRB bias vss vss sky130_fd_pr__res_high_po w=0.35 l=47.7 $ 45k from vdd less one Vsg

* input stage tails
* The inp side gets 72 um against 24. With the inputs equal, the imbalance through RS puts the trip
* point near 85 mV at tt and 60 mV at ss, -40 C, 1.71 V, where the local bias current is lowest. That
* is about five sigma of the amplifier and squarer offsets there, so an undriven strobe reads low.
XMT1 source_inp bias vdd vdd sky130_fd_pr__pfet_01v8 W=72 L=1 nf=18 ad=10.44 as=11.6 pd=77.22 ps=85.8 $ one wide device, since m= copies would share a single mismatch draw
XMT2 source_inn bias vdd vdd sky130_fd_pr__pfet_01v8 W=24 L=1 nf=6 ad=3.48 as=4.64 pd=25.74 ps=34.32

* input pair
XM1 drain_inp inp source_inp source_inp sky130_fd_pr__pfet_01v8 W=20 L=0.2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ 3.5 mV sigma, wells on the sources for headroom at 0.5 V input
XM2 drain_inn inn source_inn source_inn sky130_fd_pr__pfet_01v8 W=20 L=0.2 nf=5 ad=3.48 as=3.48 pd=25.74 ps=25.74 $ matches M1

* degeneration
XRS source_inp source_inn vss sky130_fd_pr__res_high_po w=0.69 l=2 $ 1.5k, turns the tail imbalance into the offset and leaves the first stage gain over the OTA offset
XCS source_inp source_inn sky130_fd_pr__cap_mim_m3_1 W=14 L=14 $ 390 fF, zero near 280 MHz trims the offset's cost at 800 MHz

* loads
XRL1 drain_inp vss vss sky130_fd_pr__res_high_po w=1.41 l=10 $ 2.5k, about 0.25 V on the OTA gates
XRL2 drain_inn vss vss sky130_fd_pr__res_high_po w=1.41 l=10

* second stage, single-ended
XMT3 ota_tail bias vdd vdd sky130_fd_pr__pfet_01v8 W=64 L=1 nf=16 ad=9.28 as=10.44 pd=68.64 ps=77.22 $ 190 uA for the slew of ota_out
XM3 mirror drain_inn ota_tail ota_tail sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XM4 ota_out drain_inp ota_tail ota_tail sky130_fd_pr__pfet_01v8 W=8 L=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
XMN1 mirror mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN2 ota_out mirror vss vss sky130_fd_pr__nfet_01v8 W=4 L=0.3 nf=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* output inverters
* The first inverter trips low on ota_out. That advances the rising edge and delays the falling edge
* by about what the designed offset costs at ss with the DQS amplifier's swing, leaving 1 ps.
XMPA stage_a ota_out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNA stage_a ota_out vss vss sky130_fd_pr__nfet_01v8 W=2.6 L=0.15 nf=1 ad=0.754 as=0.754 pd=5.78 ps=5.78
XMPB out stage_a vdd vdd sky130_fd_pr__pfet_01v8 W=6 L=0.15 nf=2 ad=0.87 as=1.74 pd=6.58 ps=13.16 $ drives the gate and its wire
XMNB out stage_a vss vss sky130_fd_pr__nfet_01v8 W=3 L=0.15 nf=1 ad=0.87 as=0.87 pd=6.58 ps=6.58
XMPC outb out vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMNC outb out vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58

* wire estimates
CWDP drain_inp vss 3f
CWDN drain_inn vss 3f
CWOTA ota_out vss 2f
CWSA stage_a vss 2f

.ends rx_dqs_squarer

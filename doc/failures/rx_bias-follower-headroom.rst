Reference follower out of headroom
==================================

The first switched-capacitor reference drained ref_top into the diode through a standard-Vt PMOS follower of W=4 L=0.5. In the bias settling run at all three corners (``ngspice -b bias_t_ff.sp`` in the rx_bias scratch folder) the amplifier railed with the follower gate at 1 mV, ref_top stayed 25 mV above the divider at ff and the reference came out 20% low. The follower needs about 1.2 V of gate drive at 20 uA with the diode at 0.9 V on its drain. We made it a low-Vt device of W=10 with its well on its source, and moved the amplifier onto it through an NMOS level shift, so the follower gate sits near 0.6 V and the amplifier output near 1.4 V.

A per-bit RC filter alone could not hold a bit's own kick
=========================================================

We first planned a plain res_high_po and MIM filter at each bit's CTLE VREF input. A scratch run of one
rx_dq_front with its VREF input on an ideal source and PRBS7 on DQ (``ngspice -b own_kick_tt.sp`` in the rx_vref
scratch folder) showed the gate taking -25 to +22 fC at the bit centres, in phase with the data. Eight such
inputs fed through a linear model of the ladder, the shared node and the filters (``python3 net.py`` in the same
folder) still gave 4.7 to 7.3 mV at the bit centres with 5 pF in every filter, up to two and a half VREF steps, and
the filter capacitor that one step needs (about 12 pF a bit) would have left the ladder about 3 us to settle.

The charge is the bit's own. At high frequency CS ties the VREF-side source to the DQ side, so the source of M2
follows DQ, and Cgs and Cgd of the W=180 device carry that into the gate. Because the tails are current sources,
the current that M2 gains is exactly what M1 loses, so outn moves opposite to the M2 source and gm*RL times as far. We added a
70 fF MIM from each CTLE output to the opposite gate (inn to outn, inp to outp), which returns the charge with the
opposite sign. At the final size it cut the charge at the bit centres to -0.5 to +8.1 fC at tt and ss, and a 5 pF filter
capacitor a bit covers the rest (see the note on the neutralization residual). Both CTLEs carry the capacitors,
so the DQS amplifier keeps a load equal to the DQ CTLE's. The byte's VREF bench, with eight fronts on their own
PRBS7, then read 1.55, 1.22 and 2.01 mV at the bit centres at tt, ss and ff (``signoff sim signoff/damrx.toml
vref --corner tt``, ss and ff, 2026-12-20).

Neutralization leaves a residual after every transition
=======================================================

With the neutralization capacitors in rx_ctle the own charge of a bit's VREF input dropped by about five times,
but not further. Scratch runs of one rx_dq_front on an ideal VREF with PRBS7 on DQ (``ngspice -b own_kick_tt.sp`` and its ss and ff copies
in the rx_vref scratch folder, capacitor side swept from 5 to 8 um) gave, at the bit centres:

.. list-table::
   :header-rows: 1

   * - Capacitor side
     - tt, fC
     - ss, fC
     - ff, fC
   * - 5.5 um
     - -0.2 to 9.2
     - 0.1 to 6.0
     - -4.5 to 10.5
   * - 5.75 um
     - 0.1 to 8.1
     - -0.5 to 7.3
     - not run
   * - 6 um
     - 0.1 to 6.9
     - -1.3 to 10.1
     - -1.4 to 8.8

The capacitor cancels the part of the gate charge that is linear in the current of M2. At 800 MHz the pair swings
about 0.86 mA of its 1 mA tail, so M2 nearly cuts off after each falling DQ edge, and its square-law Vsg leaves a
part of the charge that has the same sign for both data values. It shows as a tail after every transition and
raises the mean charge when data starts after an idle low DQ. The MIM capacitor also moves against the MOS
capacitances over corners (best near 5.5 um at ss, 6 um at tt and ff). We kept 5.75 um and gave each bit a 5 pF
filter capacitor behind 5.9 kohm, which the linear network model put at 1.3 to 1.8 mV at the bit centres
over the corners, against 2.86 mV for one step.

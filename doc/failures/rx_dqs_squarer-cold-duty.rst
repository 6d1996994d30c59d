Duty-cycle error at the slow corner cold
========================================

At ss, -40 C and 1.71 V the squarer output is high for 673 ps of the 1250 ps strobe period, 48 ps more than half,
while the DQS amplifier output stays within 0.5 ps of half (scratch run ``dbg_cold.sp`` in build/work/idle, and
``make crossed`` of 2026-12-20, which gives 50 ps). At ss and 105 C the same part is within 2.3 ps. The squarer of
the first lane gave 49 ps there too.

The designed offset shortens the high time of ota_out, and the first output inverter, which trips low, lengthens
it again by a fixed time. Both move with temperature the wrong way for each other: cold, the smaller offset takes
21 ps less off ota_out, and the inverter chain adds 26 ps more. Sizing the inverter for a compromise leaves more
than 10 ps at one end or the other (33 ps cold with 17 ps at ss for a 2 um NMOS).

Probing each stage shows where the 48 ps comes from. At ss and 105 C the designed offset makes ota_out's high time
124 ps short of half a period, the first inverter's low trip point takes back 107 ps and the second inverter 17 ps.
At -40 C the offset costs 101 ps, while the first inverter takes back 138 ps and the second 12 ps. So most of the
drift is in the first inverter's correction, which grows by 31 ps when cold, and the offset's cost shrinks by
23 ps on top of that.

We made three attempts, each run with the idle deck at ss (105 C and -40 C, 1.71 V), nominal sample, with a
probe of the high time at ota_out, stage_a and out (scratch decks in build/work/sq3, 2026-12-20).

.. list-table::
   :header-rows: 1

   * - Attempt
     - Duty-cycle error at 105 C
     - Duty-cycle error at -40 C
     - Idle margin at -40 C
   * - Design as it stands
     - 0.55 ps
     - 48.6 ps
     - 60.4 mV
   * - 1. Bias resistor in n-diffusion (w=1, l=350), whose larger positive TC holds the local bias current
     - 1.6 ps
     - 43.2 ps
     - 74.8 mV
   * - 2. MIM load on stage_a (3 by 3 um) with the first NMOS at 1.4 or 1.8 um, so the slow pull-up gives a
       drive-limited correction
     - 44 to 81 ps
     - 161 to 191 ps
     - not run
   * - 3. Degeneration capacitor CS at 20 by 20 um, for a lower zero and less offset cost at 800 MHz
     - 0.35 ps
     - 48.4 ps
     - not run

The first attempt holds the bias current, but the offset's cost at 800 MHz hardly moves with it (102 against 101
ps at -40 C), and the first inverter still takes back 31 ps more when cold. The second adds a correction that
grows even faster when cold, because the 1 um PMOS has little overdrive at ss, -40 C and 1.71 V. The third leaves
every stage within 2 ps of the design. None is kept, and the best figure is 43.2 ps from the first.

This stays open, and the crossed case is held by the row dqs_idle_duty_cold. A fix needs a correction that
shrinks when cold by about the offset's own 23 ps, or an idle offset that costs no duty cycle while the strobe
toggles.

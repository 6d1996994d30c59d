Idle offset short of four sigma, and smallest when cold
========================================================

The dqs_idle bench with 30 mismatch samples put the squarer's trip point at 45.9 mV on average with a sigma of
12.8 mV at tt, and 46.3 mV with 12.9 mV at ss, which is 3.6 sigma against the four that the plan asks for
(``signoff sim signoff/damrx.toml dqs_idle -j 2`` of 2026-12-20, stopped after the tt and ss samples). A 30-seed
scratch run at ss, -40 C and 1.71 V, with the CTLE tail bias held at its nominal value, gave 30.2 mV and 11.1 mV,
and one seed tripped at 5.9 mV (``mc.py sscold`` in build/work/sq).

The designed offset is the tail imbalance times RS, and the tails mirror a local bias of (vdd - Vsg) over 45 kohm,
which drops by about 30% at the slow corner cold and at low supply. The spread came mostly from the input pair and
from the OTA, whose offset reaches the input through a first stage with a gain near 2 because of the 2.4 kohm RS.
Longer tails changed nothing, while a four times larger OTA pair and mirror cut the sigma to 9.3 mV but made the
squarer 123 ps slower at ss.

We raised the tail imbalance from 56 against 40 um to 72 against 24 and lowered RS from 2.4 to 1.5 kohm, which
raises the offset and the first-stage gain together, and took the input pair to W=20 L=0.2. The first output
inverter's NMOS went from 1.5 to 2.6 um to take back the duty cycle. Over 30 samples the bench now gives a mean of
83.5 mV with a sigma of 12.0 mV at tt, 80.7 and 14.0 at ss, 84.0 and 11.8 at ff, and 58.9 and 12.7 at ss cold, so
the least ratio of mean to sigma is 4.6 and the least margin 34.7 mV (``signoff sim signoff/damrx.toml dqs_idle
-j 1`` of 2026-12-20). On the nominal part at ss the duty-cycle error is 2.3 ps and the squarer delay 302 ps,
against 278 ps before.

A first version with 68 against 28 um held only 4.0 sigma at ss cold in the bench (sigma over mean 0.249 against
0.25, ``signoff sim signoff/damrx.toml dqs_idle -j 2`` of 2026-12-20), because the bias block's own mismatch and
the CTLE tails add to the spread that the scratch runs see.

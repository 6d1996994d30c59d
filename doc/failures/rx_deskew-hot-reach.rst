Deskew reach short at ff hot
============================

At ff, 105 C and 1.71 V the deskew spanned 220 ps from code 0 to code 31, against its 230 ps reach (``signoff sim signoff/damrx.toml deskew --corner ff --at temp=105 --at vdd=1.71``, 2026-12-20). The switched-capacitor reference holds the current to C_ref times vdd/3 times f_ref, but the ramp swing down to the reader's threshold shrinks at low supply and the fast corner's reader trips late, so the step there is the smallest of any corner (7.1 ps mean).

We shortened the ramp's current source from W=47 to W=43 (21.5 reference diodes instead of 23.5), which lengthens every step by about 9%. The same corner then spans 237 ps. The load of the eight deskew lines on vbn_dly in rx_lane and in the bias bench follows the new size.

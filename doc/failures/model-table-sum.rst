Delay tables summed from single bits
====================================

Measuring all 96 codes of the two lines costs about 6 CPU minutes a corner, so the first lines deck measured code 0,
each binary bit and each thermometer segment and summed them. At tt the check codes missed by 9 ps (DQS code 7) and
11 ps (deskew code 31), because three binary units switched on together slow the line more than the three alone
(scratch run of ``model/characterise.py`` at tt). The deck now measures every binary pattern at the lowest and the
highest segment and takes each pattern's share as moving in a straight line between the two. What the check codes
still miss (14.6 ps at tt in ``signoff sim signoff/damrx.toml model --corner tt``) is mostly the lines' memory of
earlier codes, which has its own note.

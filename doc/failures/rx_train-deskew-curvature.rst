One deskew ratio for a line whose steps grow
============================================

With one measured ratio of deskew step to DQS step (1.07), training on the byte model at tt placed bit 6 62 ps
from the middle of its window, against a limit of 38 ps (``tb/tb_train.sv`` with ``+centre_check=1``, skews spread
from -100 to +100 ps). In the tt parameter file the deskew steps grow from about 9 ps at code 0 to 14 ps at code 31,
so the line moves 162 ps from code 0 to 16 and 183 ps from 16 to 31, and a single ratio misplaces both the edges of
the sweeps at deskew 0 and 31 and the deskew codes that are set from the centres. The ratio is now measured on each
side of code 16 (0.96 below and 1.21 above in that run) and used on its own side, and fine timing repeats all three
sweeps, so that a bit whose window is cut by the end of the DQS line at deskew 16 is centred from a whole window
seen at deskew 0 or 31. Bit 6 then ended 4 ps from its middle.

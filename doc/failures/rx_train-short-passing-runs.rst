Short passing runs taken for windows
====================================

The first training on the byte model (``signoff sim signoff/damrx.toml model --corner tt``, 2026-12-20, with the
model's tt parameter file and skews spread from -100 to +100 ps) completed in 13,339 word clocks but left deskew
codes of 16, 31, 31, 0, 27, 0, 0 and 4. Near an eye's edge the model's noise lets a code pass now and then, and the
sweeps found two-code passing runs inside failing stretches (bit 2 at deskew 16: failing from code 5, passing at
22 and 23, failing again from 24, passing from 29). A level change then counted after two codes, and the centre came
from the first whole window in the list, which for bits 2, 5 and 6 was such a run, 20 codes from the real window.
A level change now counts only once it holds for four codes, the edge is placed halfway between the last code of
the old level and the first of the four, and each bit's centre comes from its widest whole window. The same case
then trained with deskew codes from 10 to 21.

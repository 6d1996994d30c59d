Preamble edge sampling a bit at ss
==================================

With the codes that training found on the model at ss (VREF 31, DQS 41, deskew 23, slip 4), the transistor lane got
bit 3 of the seamless run wrong, one error in 144 bits (``signoff sim signoff/damrx.toml lane --corner ss``,
2026-12-20). A slip of 4 means m = 4, so bits 0 to 3 of a read are sampled by the four preamble edges, and bit 3 by
the fourth. The strobe path at ss is 3439 ps from the DQS launch to the slicer clock at codes 0 and 0 (strobe deck of
the same run), so no target in the DQS line's reach gives m of 3 or less. The first strobe edges after an idle
strobe also leave the channel and the amplifier at other times than the settled ones, and the model leaves them out,
so training on the model saw no error at that slip. This stays open with the strobe path's length at ss
(row ``strobe_offset``).

Bits centred through the ratio when the DQS code is near an end
================================================================

With bits alternately at -100 and +100 ps and the strobe stepped through a UI in eight places, the bench's
centring check found bit 7 34 ps and bit 0 22 ps from the middles of their windows at DQS code 19 (limits 22 and 21
ps), and bit 4 27 ps off at DQS code 56 (limit 26 ps), in the logic bench of 2026-12-20 (cases ``target_4`` and
``target_7``, runs of seven reads). The deskews of these cases sit eight to nine codes from 16, where the deskew
steps differ from the mean that the ratio stands for, and the DQS steps differ along the line by up to 40%. We
added a sweep at the trained deskews that measures what is left of each bit's offset and moves its deskew by it.
It helps only when the bit's whole window is seen around the DQS code, which a DQS code near either end of the line
does not allow. In the same run a fine centre taken from a piece of a window put two deskews at 0 and four at 31
(``target_5``); fine centres now fall back to the coarse one when they stray by more than an eighth of a UI, and that
case then ended with bit 7 27.9 ps off against 23.4 ps. ``target_4`` still ends with bit 7 33.9 ps off against
21.6 ps, so this stays open.

Noise, attempt 3: longer integration in the comparator
=====================================================

Row noise, limit 0.027 LSB rms at every corner.

Change. A cap_cmim of 3.3 um by 3.3 um (about 17 fF) on each of the
StrongARM's integrating nodes xp and xn, on commit af7fbd7, so that the pair
integrates longer before the latch takes over.

Result. ``signoff sim signoff/revmac.toml noise``: the comparator's input
noise fell from 663 to 391 uV at ff (0.0329 to 0.0194 LSB) and from 0.0254 to
0.0141 LSB at tt, with integration windows of 4.3 and 7.4 ns; the totals were
0.0442 (ff) and 0.0373 LSB (tt). At ss the comparator's outputs did not split
within the bench's 80 ns at the close decision of level 0 (0.5 LSB from its
threshold), while the comparator has the 62.5 ns of CLK low to decide. The
change was not kept.

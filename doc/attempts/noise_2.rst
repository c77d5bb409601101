Noise, attempt 2: VCMP buffer with a filter capacitor
====================================================

Row noise, limit 0.027 LSB rms at every corner.

Change. VCMP got 0.5 pF of cap_cmim to ground, and the VCMP buffer's tail
twice its current (xmbt 12 um, 2.7 uA, about 1.6 uW more), on commit af7fbd7.
A breakdown of the top plate's weighted noise at ff_1p32V_85C had put 55
percent of it in the buffer's five devices.

Result. ``signoff sim signoff/revmac.toml noise``: the sampled amplifier
figure fell from 0.0371 to 0.0245 LSB at ff, and the totals were 0.0433
(ff), 0.0355 (tt) and 0.0281 LSB (ss). The settling deck, with VCMP measured
at the P sample and 500 ns later, showed the cost: at level 16 at ss VCMP
stood 1.05 mV off at the P sample against 0.35 mV before, a level-dependent
error of about 0.05 LSB at the comparator, and OUT's settling error rose from
-0.008 to +0.011 LSB. The change was not kept.

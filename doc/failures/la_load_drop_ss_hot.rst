Load drop too large at ss_hot
=============================

With 5 kOhm loads and one 20 uA PMOS source a side (0.3 V of drop at tt), the amplifier gave 36.3 dB and
3.14 GHz at ss_hot and 3.96 GHz at ss_cold (``ac`` bench of a design-time configuration, schematic, not kept).
The stage outputs sat at 0.66 to 0.70 V at ss_hot and the following tails at 0.06 to 0.14 V.

Cause: the 0.8 um PMOS sources need about 0.8 V of gate drive at ss_hot and leave saturation with 0.3 V across
them, so the loads carry more than their share, the outputs fall, and the next tails lose their current. The feedback
pairs' own 0.4 um sources fall short in the same way, so the first stage of each pair sits lower than the second.

Fix, in the ten-stage versions of ``doc/failures/la_corner_closure.rst``, not in the amplifier as built: 4.4 kOhm
loads (0.26 V of drop at tt).

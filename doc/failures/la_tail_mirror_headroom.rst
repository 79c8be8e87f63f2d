Tail mirrors short of headroom
==============================

With the tails mirrored plainly from the ib diode (units of 16 um by 1 um), each pair device carried 112 uA at
ss_hot and 104 uA at ss_cold against 122 uA at tt, and 139 uA at ff_hot (schematic runs of the amplifier alone,
not kept). The gain spread over the corners grew by about 0.5 dB a stage.

Cause: the tails have 0.10 to 0.47 V across them over the corners, while the diode has its own gate voltage,
0.35 to 0.45 V.

Fix: the reference unit's drain is held where the tails' drains sit, by a pair device scaled to the unit's current
whose gate sits at the stages' output level. Each pair device then carries within 10% of its share of ib.

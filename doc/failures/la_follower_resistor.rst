Level shifter loaded by a resistor
==================================

A 1.3 kOhm resistor from vdd in place of the level shifters' current sources gave each follower a gain of 0.63
(-4.0 dB at tt, -4.6 dB at ss_hot), because 1/gm of the follower is comparable to the resistor (schematic runs
of the amplifier alone, not kept).

Fix: a PMOS current source of eight 2 um units at 0.2 um, short enough to keep its capacitance on the follower's
output small and wide enough to stay near saturation with 0.17 V across it at ss_hot.

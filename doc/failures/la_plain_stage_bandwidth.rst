Limiting amplifier with plain resistively loaded stages
=======================================================

The first limiting amplifier was a PMOS level shifter followed by four NMOS pairs with 1.4 kOhm loads on
0.4 mA each and an output stage on 0.6 mA. It gave 25.2 dB and 1.6 GHz at tt and 19.7 dB at ss_hot. Each stage
gave 2.2 times at 5.4 GHz, about 12 GHz of gain-bandwidth, and the level shifter lost 1.6 to 2.4 dB with a pole
near 4.7 GHz (schematic runs of the amplifier alone from a 150 Ohm source, not kept).

Cause: at 1.08 V the load may drop only about 0.28 V before the next tail leaves saturation, so gm R stays near 2,
and a third of each node's capacitance is the next gate's Miller share. The follower's 40 um current source sat
in triode with 39 fF on the follower's output.

Fix: PMOS sources carry two thirds of each stage's current so the loads can be three times larger, cross-coupled
capacitors cancel the next gate's Miller share, pairs of stages are closed by a small feedback pair, and the
follower's source is a short 16 um device.

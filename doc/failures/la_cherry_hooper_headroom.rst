Cherry-Hooper stage without headroom
====================================

Four Cherry-Hooper stages (an input pair into a pair with a 3 kOhm feedback resistor, 1.4 kOhm loads, 0.2 mA in
each pair) lost 8.2 dB each at tt and 10.5 dB each at ss_hot instead of gaining (schematic runs of the amplifier
alone, not kept).

Cause: the feedback amplifier needs gm R well above 1, and with the load drop held near 0.28 V by the next
tail's headroom at 1.08 V it is about 1.4, so the transimpedance stage loads the first pair more than it gains.

Fix: the active feedback was moved between two ordinary stages, where a feedback pair of 20 uA closes the loop
and neither load carries its current (see ``cells/la.sp``).

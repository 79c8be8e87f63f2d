Held control voltage set by leakage
===================================

The loop's benches start from an operating point with ``pd`` high, where the hold capacitor's charge is not defined.
The first hold parked the ota's output on the injector's reference and left ctl behind a switch, whose leakage
was to pull ctl onto the reference. At -20 C the gate current of the switch's PMOS, its gate at
``vdd``, was larger than the switch's channel leakage, and ctl settled 0.16 V above the reference at tt, half the
injector's range, and 0.47 to 0.60 V above it at ss_cold and ff_cold, beyond that range. The loop's 2.5 mV/us of
slew cannot remove such a control voltage before a burst 3 us after the wake (``off`` bench of the design-time
configuration, schematic, not kept).

Fix: both plates of the capacitor float behind matching switches and see the same gates, so the operating point
leaves them within 8 mV of each other at every corner, about 1 mV at s1, and the injector starts balanced.

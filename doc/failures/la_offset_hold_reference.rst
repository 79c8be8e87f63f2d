Hold capacitor on the injector's reference
==========================================

The hold capacitor first ran from ctl to the injector's reference, which is a diode node of about 65 kOhm. The ota's
current through the capacitor moved the reference, which closed a second, positive loop through the injector, and
the Tian probe read a crossover of 0.90 MHz at ff_cold where the forward gains gave 0.34 MHz. A copy of the reference
for the capacitor's lower plate removed that loop, but the plate's impedance put a zero near 0.8 MHz, above which
the loop gain stayed near 0.4, and the chain's low cut-off rose to 1.02 MHz at ff_cold (``loop`` bench, stand-in
amplifier, schematic, not kept).

Fix: the capacitor sits between the injector's two gates, ctl and vh, so the closed loop sees exactly the
capacitor's voltage whatever the impedance of vh. The second loop remains only while the probe holds ctl and corr
apart, and the reference's stack, without a resistor and at the injector's full 20 uA, keeps it under a tenth: the
probe reads 0.25 MHz at ff_cold against 0.23 MHz from the forward gains (``loop`` bench with ``cells/la.sp``).

Offset loop margin read past 180 degrees
========================================

The first ``lrx_loop`` run at tt (schematic) gave a phase margin of 374.9 degrees at a crossover of 3.37 MHz, which
a row bounded only from below passed, and a low cut-off of 1.39 MHz for the chain. The loop gain through the Tian
probe between ctl and corr rose in phase from 14 degrees at 100 Hz to 195 degrees at the crossover. At that time the
hold capacitor of ``la_offset`` (3 pF) was connected from ctl to the gate of the injector's reference device, a
node of about 60 kOhm. Above a few hundred hertz the capacitor carried ctl into the injector's other input around
the break, with the opposite sign, so the opened loop had a pole in the right half plane. The margin that
``hairo.loop`` computes has no meaning for such a loop.

The row ``la_loop_pm`` now also has a maximum of 180 degrees, so a margin taken on a rising phase, as here, fails it. The reference gate now
sits behind a switch from a diode node, and the same run gives 90.5 degrees at a crossover of 0.12 MHz, with a phase
that starts near -90 degrees and falls with frequency.

Wake-up set by the cancellation loop
====================================

The first power-down circuit woke within 2 us at every corner except ss_hot under 200 uA of light: 2.71 us, with
v(outp, outn) still 5.8 mV from zero at 3.5 us (design-time wake run on the schematic, not kept). The 200 uA step
that the loop must cancel after the edge leaves an output error of about 130 mV, which the loop removes with a time
constant near 0.9 us at ss_hot; the bias and the input stage settle within tens of nanoseconds.

Fix: the loop's Miller capacitor is 2.2 pF, down from 3.3 pF, which raises the crossover by about 1.5 times. A tail
current raised by half instead gave 2.13 us at ss_hot and 200 uA, the smaller capacitor 1.70 us (schematic). With
every block extracted the wake is 1.69 us at ss_hot and 200 uA; the loop's phase margin is 84.6 degrees, its low
cut-off 0.63 MHz and its filter ratio 6.48 at their worst (``signoff run signoff/hairo.toml``). The 1 us aim stands in
``signoff/pending`` as ``wake_aim``.

Offset loop too fast with the limiting amplifier
================================================

Sized against a stand-in amplifier of about 14 dB from s1 to dp/dn, the loop crossed over at 2.8 MHz with 69 degrees
of margin once ``cells/la.sp`` was in place, and the chain's low cut-off was 2.1 MHz at tt. The amplifier's gain from
s1 to dp/dn is 44 dB at tt, and the injector cannot give up gain, because its range must cover the amplifier's own
offsets within the control voltage's swing (``loop`` bench of the design-time configuration, schematic, not kept).

Fix: each folded branch passes one eighth of its current to the output and the rest to ``vss``, and the hold
capacitor is 5 pF, which brings the crossover to 0.064 to 0.25 MHz over the corners. Division by a small mirror at
the output first left 8 to 17 mV of systematic offset at dp/dn, because the mirror's diode sat near 0.15 V and its
output near 0.7 V. The mirror is now cascoded, and 0.2 to 2.5 mV remain.

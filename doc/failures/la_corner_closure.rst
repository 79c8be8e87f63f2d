Limiting amplifier short at its corners
=======================================

The amplifier as built (PMOS followers, eight stages in active-feedback pairs, the output stage) meets its gain,
input capacitance, swing, eye, offset, loop and burst rows at every corner, and misses four rows of
``signoff/hairo_lrx.toml``. Four attempts were recorded, each a ``signoff run`` or ``signoff sim`` of that
configuration with the front end extracted and the amplifier on its schematic.

1. As first built: 4.06 mW at tt (``la_power``, at most 4), 3.71 GHz at ff_hot (``la_bw``, at least 4), 21.0 ps
   of jitter at ss_hot at 100 uA pp (``lrx_jitter``, at most 20) and 49.3 uA with ``pd`` high at ff_hot
   (``lrx_off_current``, at most 10). The tail reference's divider drew 20 uA with ``pd`` high, and the tails'
   own leakage at 85 C most of the rest.
2. Ten stages with narrower pairs, 160 uA tails of 0.13 um units under a gm-tracking reference, 120 uA followers
   whose outputs go to ``vss`` while off: 39.9 to 50.0 dB, 4.13 to 4.83 GHz, 18.6 ps at ss_hot, 3.76 mW and 4.9 uA
   off at ff_hot, every one of the four met. The offset loop lost its gain with it. The injector moved s1 by 13 mV
   per volt of ``corr`` at tt, about thirty times less than with the first stages, the loop crossed unity near
   400 Hz at tt and never at ss_cold, and the output offset over the 40 samples reached -949 to +648 mV at 3 sigma.
   That version is not kept, because the offset loop is what holds the chain's DC level.
3. The first version with the divider opened by an NMOS switch while ``pd`` is high: 24.6 uA off at ff_hot
   (0.60 uA at tt), the rest being the leakage of the tails, whose pairs' gates sit at ``vdd`` while off. Power,
   bandwidth and jitter are unchanged.

4. The ten stages with the offset loop's 10 uA leg mirrored by a 0.5 um device from the 0.5 um diode, where a
   0.13 um device had given the loop far less than its current, because the threshold falls with length here: the
   loop held again (0.3 to 2.5 mV of offset with no mismatch, 85 degrees at ss_cold), with 3.73 mW, 17.1 ps at
   ss_hot and 5.0 uA off at ff_hot, but the bandwidth fell to 3.15 GHz at ss_hot and 3.96 GHz at ss_cold. It is
   not kept either, because it misses the bandwidth by more than the first version.

At the crossings (``make crossings``, ``doc/runs/crossings.txt``, the whole chain on its schematic) the first
version also misses two rows at 1.08 V and 85 C: ``la_bw`` is 3.46 GHz with ss devices and bcs passives and
3.74 GHz with ff devices and typical passives, and ``lrx_off_current`` 21.7 uA with ff devices. Every run of
``la_bw`` at 85 C, at a corner (``signoff run signoff/hairo_lrx.toml``, front end extracted) or a crossing, gives
3.46 to 4.13 GHz and every run at -20 or 27 C 4.33 GHz or more; at 85 C and 1.08 V with ss devices the bcs
passives give 3.46 GHz where the wcs passives of ss_hot give 4.13, with the gain at 33.7 against 40.2 dB. Cause, as these figures show it and not isolated by a run of its own: the
stages' gain-bandwidth falls at 85 C, and the low-resistance passives lower each stage's gain and with it what the
active-feedback pairs and the cross-coupled capacitors add to the bandwidth. The current with ``pd`` high is the
tails' leakage of ``doc/failures/la_off_tail_leakage.rst``. No fix is in the amplifier as built.

The four rows stay open in ``signoff/pending`` with these figures. Closing them needs the fourth version's stages
with the bandwidth of the first at the slow corners, or series switches under the first version's tails.

Limiting amplifier short at its corners
=======================================

The amplifier as built (PMOS followers, eight stages in active-feedback pairs, the output stage) meets its gain,
input capacitance, swing, eye, offset, loop and burst rows at every corner, and misses four rows of
``signoff/hairo_lrx.toml``. Three attempts were recorded, each a ``signoff run`` or ``signoff sim`` of that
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

The four rows stay open in ``signoff/pending`` with these figures. Closing them needs the second version's stages
with an injector sized for their lower impedance at s1, or series switches under the first version's tails.

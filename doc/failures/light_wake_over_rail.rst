Input over the rail on waking under light
=========================================

While ``pd`` is high the photocurrent flows through the input clamps to ``vss``. The clamps must release after the
falling edge, and the light then needs another path before the input node, 130 fF with the photodiode, charges at
1.5 V/ns under 200 uA.

1. Clamp gates on ``pd``: the clamps released within the edge, before the bias had come up, and v(iin) rose to
   2.9 V under 200 uA at ss_hot (design-time wake run on the schematic, not kept).
2. Clamp gates held by ``xcup`` and released by ``xcdn``, whose gate is the sinks' bias ``ib``: the clamps now hold
   until M4 is biased, and under 200 uA v(iin) peaks 0.13 to 0.14 V over its level with no light, 0.76 V at most
   (ff_hot; ``input_max_v`` of the ``wake`` bench, extracted receiver). Under 1 mA, beyond the loop's range, M4 carries only its bias and
   the loop's sink is still off, so v(iin) rises to 3.9 to 4.2 V for 0.6 to 1.0 us until the sink takes the light
   (``make light-wake``, ``doc/runs/light_wake.txt``, schematic). The receiver recovers within 1.4 to 2.3 us of the
   light returning to 200 uA.

A clamp that stays on while the input is high (for example its gate driven from IN through a follower) engages near
two threshold voltages, which at ff_hot lies at the input's own working level (0.62 V with no light), so it would
conduct in normal operation and add its leakage and capacitance at IN. The 1 mA case stays open in
``signoff/pending`` as ``light_1ma_wake``; the bench's photodiode has no junction, where a real one would hold the
node near its forward voltage.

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
conduct in normal operation and add its leakage and capacitance at IN.

3. A PMOS detector ``xdet`` from each stage's input to the clamp gate, its gate on the mirror's ``pg`` (one PMOS
   threshold and a little overdrive under ``vdd``). It conducts only as the input nears ``vdd`` and then holds the
   clamp's gate up against ``xcdn``, so the clamp takes what M4 and the loop's sink do not. In operation it sits 0.4 V
   or more below its threshold. Design-time wake runs on the schematic at 1 mA (not kept) set its size: two fingers
   with a 1 um ``xcdn`` left v(iin) at 1.29 V at ss_hot and 1.50 V at ff_hot; eight fingers 1.15 and 1.35 V; eight
   fingers with a 4 um ``xcdn`` 1.01 V at ss_hot but 1.08 V at ss_cold, where ``vdd`` is 1.08 V. The overshoot comes
   as ``cg`` falls through its final level, because the input rises at about 4 V/ns once the clamp lets go. An 8 um
   ``xcdn`` discharges ``cg`` slowly enough and needs less detector current, so the level falls too. With eight
   fingers and the 8 um ``xcdn``, the extracted receiver keeps v(iin) 62 mV (ss_cold) to 143 mV (ff_hot) under
   ``vdd``, row ``wake_light_headroom`` of ``signoff/hairo.toml``. The wake times at 0 and 200 uA are unchanged.

The bench's photodiode has no junction, where a real one would hold the node near its forward voltage.

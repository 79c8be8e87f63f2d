Bandwidth under DC light
========================

The cancellation sink leaves saturation well inside the loop's DC range, above 94 uA of DC light at ss_hot, 124 uA
at ss_cold and 298 uA at tt. V(IN) is only 0.30 to 0.33 V at the slow corners, and both the drop on the sink's
420 Ohm degeneration and its overdrive grow with the current. In triode the sink loads IN. At ss_hot with 340 uA of
light it carries 393 uA with 2.1 mS of output conductance and 15 fF of drain capacitance, against 0.04 mS and 0.2 fF
in the dark. The receiver's bandwidth at ss_hot falls from 3.17 GHz in the dark to 3.08 GHz at 200 uA and 2.92 GHz
at 340 uA, below the specification's 3 GHz, while the transimpedance falls 0.55 dB and the integrated noise rises
from 1.32 to 1.44 uA rms. At ss_cold the bandwidth stays at 3.29 GHz or more. The ``ac`` bench and its rows run with
no light, so no check failed.

The circuit is not changed. A smaller degeneration or a wider sink keeps it saturated to a higher current, and each
adds noise or capacitance at IN in the dark. The project row ``bw_light`` (bench ``ac_light``) now holds the
bandwidth at 200 uA of DC light, the top of the range at which the loop rows are judged, at every corner, and the
datasheet gives the light at which the bandwidth falls to 3 GHz.

The figures come from ``make light-range`` (``doc/runs/light_range.txt``, extracted core). The sink's conductance
and capacitance come from an operating point printed on a copy of that record's ``light_ac`` run at ss_hot and
340 uA, which is not kept.

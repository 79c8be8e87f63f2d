Peaking against jitter at ss_hot
================================

A version with 3.5 fF of cross-coupled capacitance, 2 um feedback pairs and two 20 uA PMOS sources a side met
33.8 dB and 4.35 GHz at ss_hot, but its zero-crossing jitter at ``dp/dn`` was 27.5 ps at 100 uA pp and 37.4 ps at
20 uA pp against 11.0 ps at the front end's outputs (``eye`` benches of a design-time configuration, schematic,
not kept). Its gain rose 2.3 dB from 100 MHz to 3 GHz and fell 14 dB from 4 to 5 GHz, and its group delay grew
from 220 ps at 100 MHz to 441 ps at 4 GHz. At 100 uA pp most of the added jitter appears in the stages that move
from linear to limited operation, where the swing reaches 1.4 V pp differential.

Cause: the complex poles that give the bandwidth also spread the group delay, and large swings through
4 to 5 kOhm loads do not settle within a bit.

Fix, in the ten-stage versions of ``doc/failures/la_corner_closure.rst``, not in the amplifier as built: 3 fF of
cross-coupled capacitance, 1.5 um feedback pairs, one PMOS source a side and ten stages in place of eight. The jitter
at ss_hot and the bandwidth at ss_hot then trade almost one for one; the fourth attempt of
``doc/failures/la_corner_closure.rst`` met the jitter and missed the bandwidth.

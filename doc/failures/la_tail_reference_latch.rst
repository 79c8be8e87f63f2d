Tail reference latched off
==========================

The first tail reference held its unit's drain at the tails' level through a scaled pair device whose gate was a
copy of the stages' output level, made by a resistor from vdd and an NMOS copy of ib. At tt the amplifier drew
14.5 mA, ib sat at 1.199 V and the gain was -201 dB (``ac`` bench of a design-time configuration, schematic, not
kept).

Cause: a high ib pulls the level copy down through its NMOS sink, which turns the pair device off and lets ib rise
further, so the reference has a second stable state with every tail fully on.

Fix: the level comes from a resistor divider that does not depend on ib, opened by an NMOS switch while ``pd``
is high.

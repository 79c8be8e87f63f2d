Replica current lowered by the narrower sink fingers
====================================================

To interleave the cancellation sink and its replica with every drain strip inside a unit, both are drawn in four
fingers of 2.5 um instead of two of 5 um, at the same total width. The narrower fingers raise the threshold, and the
replica, fed from the 1.4 um diode xrediode, fell from 66.6 to 59.7 uA at tt (from 63.4 to 55.4 uA at ss_cold).
Both sinks stand at the replica's current, which sets the range of input offset current that the loop can correct
(see ``sink_standing_current.rst``).

The diode is now 1.2 um wide, which gives 66.8 uA at tt, 62.4 uA at ss_cold and 71.4 uA at ff_hot against 66.6,
63.4 and 69.8 uA before the sinks were split.

The currents come from the ``dcoc`` bench on the schematic (``signoff sim signoff/dcoc.toml dcoc --corner CORNER
--schematic``, first point of the light sweep), with the diode at 1.4, 1.2 and 1.1 um.

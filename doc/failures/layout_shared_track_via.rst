Half of a load resistor left open
=================================

The two halves of each load sit on either side of the centre line and join on a Metal2 track. Where two pins of the
same net fell on one track, the script placed one via and skipped the second, so one half of the main stage's R_X
was open and LVS reported the net X split in two. The second pin is now joined to the first by a Metal1 bridge, and
LVS matches.

Found by ``signoff run signoff/tia_core.toml`` (lvs) on an early drawing, whose report is not kept.

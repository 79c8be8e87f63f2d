Buried layer at the header row's taps
=====================================

The headers over the booster loads are the first PMOS in the input stage whose well is taller than 3 um (5 um
fingers). The kit's deck grows a buried layer inside such a well, 1 um in from its edge, and each ``ntap1`` brings
its own nBuLay square, 0.24 um beyond its active.

- With the two taps at the ends of the row, inside the row's well, the tap's square met the grown layer's edge in a
  0.55 um sliver: NBL.a at both taps.
- A well only as tall as the tap stopped NBL.a, but it ended 0.08 um short of the row's well. The row's well had
  no tap: NW.b1, NBL.c and NBL.d failed, and LVS found the bodies of the headers and the replica header on a net of
  their own.
- The tap's well joined to the row's at 0.7 um from the replica header left the tap's square 1.15 um from the
  grown layer: NBL.b (1.5 um for the same net).

Each tap now sits 1.1 um beyond the replica header, in a strip of well only as tall as the tap and joined to the
row's well, so that the buried layer grows under the headers alone, 1.55 um from the tap's square. DRC and LVS pass.

Found by ``signoff run signoff/tia_core.toml --only drc,lvs`` on the first drawings of the power-down devices,
whose reports are not kept.

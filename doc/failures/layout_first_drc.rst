Spacing and area errors of the first drawing
============================================

Besides the off-grid lengths, the first drawing of the input stage failed DRC on three rules:

- pSD.b: the PMOS PCells of the mirror row, placed side by side, each brought their own p+ implant with a gap under
  the minimum between them. The row now has one pSD box over all its devices.
- Metal3 and Metal4 minimum area: single via stacks rising through Metal3 and Metal4 to the MIM plates left
  landing pads under the minimum area. Those stacks are now two vias by two, whose pads meet the rule.
- Cnt.b and M1.b at the corners of the substrate tie ring, where the tap strips of two sides overlapped with their
  contacts. The side strips now stop short of the top and bottom strips, and Metal1 boxes join the four.

Found by ``signoff run signoff/tia_core.toml`` (drc) on the first drawing, whose report is not kept; the drawing in
``layout/tia_core.py`` has zero DRC errors.

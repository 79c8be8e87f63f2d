Latch-up and metal area errors of the first cancellation loop drawing
=====================================================================

The first drawing of ``dcoc`` failed DRC on two rules:

- LU.a: the PMOS mirror row (diode, tail, output source and replica leg, 23 fingers on one gate) is 62 um long and
  had one well tap at its right end, so the p+ regions at its left end were more than 20 um from a tap. The row is
  now split into two PCells of 12 and 11 fingers with a tap between them and one more at its left end.
- M2.d: the single Metal1-to-Metal3 stacks on the nulling resistor's head and on the sense filter's output left
  Metal2 pads of 0.06 um2, under the 0.144 um2 minimum. Each stack now has a Metal2 pad of 0.3 by 0.6 um.

LVS matched on the first drawing. Found by ``signoff run signoff/dcoc.toml --only drc,lvs``, whose report is not
kept; the drawing in ``layout/dcoc.py`` has zero DRC errors.

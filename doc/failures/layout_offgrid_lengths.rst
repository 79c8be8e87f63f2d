Resistor lengths off the drawing grid
=====================================

The first drawing of the input stage failed DRC on the off-grid rule: the rppd loads and the sink degeneration kept
the lengths that their values were computed to (R_O 6.818 um, R_X 9.402 um, R4 3.906 um), and the PCell drew their
bodies and contacts off the 5 nm grid. Each length is now on the grid (6.82, 9.4 and 3.905 um) in
``cells/tia_core.sp`` and in ``layout/tia_core.py``, which changes each value by under 0.05%.

Found by ``signoff run signoff/tia_core.toml`` (drc) on the first drawing, whose report is not kept.

pSD spacing between the power-down PMOS of the cancellation loop
================================================================

The inverter and the tail header of ``dcoc``'s power-down switches are two single-finger PMOS PCells 0.6 um apart in
one well. Each PCell draws its own pSD 0.18 um past its active, which left a 0.24 um slot between the two implants
and failed pSD.b (0.31 um). The script now draws one pSD box over both devices, as ``well()`` does for the PMOS
rows, and DRC has no errors.

LVS matched on the first drawing. Found by ``signoff run signoff/dcoc.toml --only drc,lvs``, whose report is not
kept.

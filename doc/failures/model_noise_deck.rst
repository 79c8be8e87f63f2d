Noise analysis stopped by a save list
=====================================

The block deck of the model fit first ran ``.noise`` in the same control section as the AC sweeps, after a
``save`` line that lists only the AC nodes and ammeters. ngspice then refused the noise analysis (``Error: no data
saved for Noise analysis; analysis not run``), and the fit stopped with that error rather than reading a stale or
empty table. The noise run is now a deck of its own, with no ``save`` line, and the short transient for the levels
and supply current is a third.

Found by the first ``signoff sim signoff/hairo.toml model --corner tt -j 2``. Its error line is kept in
``tests/cases/failed/noise.log``, which the pytest cases use as a failed run.

Cascode gate column on the reference switch's vss track
=======================================================

The switches holding the PMOS stacks' middle nodes sit on the centre line of the source row, which pushes the PMOS
rows 0.28 um past the NMOS rows. The Metal3 columns of ``bias`` were placed 0.5 um right of the widest row, so the cp
column moved onto the cascode channel's level where ``xsref``'s vss leaves the block, and the track check in
``layout/kit.py`` stopped the script before a GDS was written ("cascode: cp and vss overlap on one level"). The
columns are now placed right of the NMOS rows, whose channels they join, and stay where they were.

Found by ``make build/gds/bias.gds``; DRC and LVS then passed on the first run.

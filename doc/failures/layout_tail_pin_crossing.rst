Degeneration pins crossing in the tail row
==========================================

In the tail row the Metal1 pins of the main stage's degeneration node S4 and the dummy's S4R crossed where the two
R4 halves met the sink rows above, which would have shorted the two stages. The Metal1 clearance check in
``layout/tia_core.py`` stopped the script before a GDS was written. The tail row is now spread out (gaps of 1,
4.62, 4.62, 4.62 and 1 um between its resistors), so each pin runs straight up to its own track.

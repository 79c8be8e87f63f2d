Last gain stage loaded by the output stage
==========================================

With a 16 um output pair the last gain stage gave 8.0 dB at 100 MHz but -1.5 dB at 4 GHz at ss_hot, the largest
loss at 4 GHz in the chain (``ac`` bench per stage, design-time configuration, schematic, not kept).

Fix, in the ten-stage versions of ``doc/failures/la_corner_closure.rst``, not in the amplifier as built: a 12 um
output pair with 1 fF of cross-coupled capacitance of its own, and the feedback pair around the last two stages.

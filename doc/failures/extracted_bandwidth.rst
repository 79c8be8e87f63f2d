Bandwidth lost to the drawn core
================================

With the input stage extracted the receiver's bandwidth at ss_hot fell from 3.84 GHz (schematic with estimated wire
loads) to 2.97 GHz. The row's limit of 3 GHz was just missed at the first drawing, and the margin of 3.6 GHz set for
the drawn core is still missed. The extraction adds 293.5 fF of wiring in all; the nets that set the bandwidth are X,
OUT, Y and IN, in that order.

Attempts, each judged by ``signoff sim signoff/hairo.toml ac --corner ss_hot`` on the extracted core:

1. First drawing, every net on the nearest free Metal2 track: 2.965 GHz (row ``bw`` missed).
2. The booster coupling MIMs moved beside the M2 row and the booster bias resistors outside the Metal3 columns, and
   the Metal2 tracks of X, Y, OUT, IN, G3 and S4 placed nearest their pins: 3.051 GHz.
3. A free track left between the main stage's tracks and any other net, which lowers the coupling of X and OUT to
   the dummy's nets: 3.169 GHz, the drawing that stands.
4. The M3 row drawn with its gates above, nearer the G3 track: 3.162 GHz, no gain, taken back.

For the analysis, copies of the ``ac`` run's deck at ss_hot with edited extracted netlists were simulated with
ngspice outside signoff, and those runs are not kept. With the wiring capacitance removed the extraction gives
3.80 GHz against 3.93 GHz on the schematic without wire loads, so most of the loss is wiring, not the changed
devices. About 6% of the bandwidth is the coupling between the main stage's nets and the dummy's, which the
common-centroid interleaving brings close. Raising R_Y by 20%, which also raises the booster gain, gave 3.35 GHz
and 57.5 dBOhm in the same kind of run (extracted core). It needs the vb2 replica resistor scaled with it and every stability and headroom row rechecked, and
is not taken. The bandwidth row stays met at 3.17 GHz; the 3.6 GHz margin stands in ``signoff/pending`` as
``bw_margin``.

Self-biased constant-gm reference for the tails
===============================================

A self-biased reference (two NMOS of 0.68 and 2.72 um at 0.13 um, 5 kOhm of rppd, a PMOS mirror and a start-up
device) feeding the tails gave 16.1 uA at tt but 12.6 uA at ss_hot, and the amplifier fell to 23.1 dB at ss_hot
and -9.5 dB at ss_cold (schematic runs of the amplifier in place, not kept).

Cause: with short devices in moderate inversion its current follows 1/(beta R^2), so the slow resistors of the ss
corners take a fifth of it away, which starves tails that already sit near 0.15 V.

Fix, in the ten-stage versions of ``doc/failures/la_corner_closure.rst``, not in the amplifier as built: the tails
run on a leg fed by ib, in which a device four times the ib diode's width carries the difference of the two gate-
source voltages across 3 kOhm of rppd. Its current follows 1/R and absolute temperature within a few percent of the
ib diode's, and needs no start-up.

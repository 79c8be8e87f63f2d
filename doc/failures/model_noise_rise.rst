Silent f^2 noise in the model
=============================

The model's rising input noise was first a white noise current into an internal node held by a 1 Ohm contribution,
with ddt() of that node's voltage driving the input. In ngspice's ``.noise`` only the white term reached the output:
a test module with 10 pA/rtHz in each term gave 10 pA/rtHz at every frequency, where 14.1 pA/rtHz was due at 1 GHz.
Fed through a resistive contribution in place of ddt(), the same source did reach the output.

The rise is now a noise voltage, ``V(rise, vss) <+ white_noise()``, whose ddt() drives the input. The same test
module then gave 14.1 pA/rtHz at 1 GHz and 100 pA/rtHz at 10 GHz, and the flicker term (``flicker_noise``) was seen
as well.

Found with a one-resistor test module compiled by openvaf and run in ngspice's ``.noise``, which is not kept. Every
run of the ``model`` bench checks the model's noise again: its ``irn_ua`` lies within 0.8% of the transistors'
figure from the same run at the five corners.

Supply rejection lost to the drawn core
=======================================

With the input stage extracted, the rejection of a signal on vdd at the differential output falls to 9.8 dB at
3.6 GHz at tt. The schematic gives 29.5 dB at its worst (1.9 GHz). Below 100 MHz the two agree within 3 dB. The
specification has no row on supply rejection, so no check fails.

The extraction gives the dummy's nets more wiring capacitance than the main stage's, whose tracks were placed
nearest their pins for bandwidth (see ``extracted_bandwidth.rst``). INR to OUTR carries 9.6 fF against 3.9 fF from
IN to OUTA, and OUTR to the dummy's Y carries 6.0 fF against 1.8 fF from OUTA to the main stage's Y. A supply signal
then reaches the two stage outputs unequally, and the post-amplifier passes the difference. With every capacitance
of the dummy's nets set to its counterpart in the main stage, the same extracted netlist gives 29.4 dB. No single
net accounts for the loss: matching the dummy's Y alone gives 16.2 dB, OUTR 13.5 dB, INR 10.9 dB and X 10.3 dB.

No change is made. Routing the dummy's X, Y, OUTR and INR as mirror images of the main stage's tracks would restore
the balance.

The figures come from ``make supply-rejection`` (``doc/runs/supply_rejection.txt``, extracted core and schematic).
The matched netlists were copies of that run's extracted ``tia_core`` with their capacitors rewritten by a script,
simulated in that run's folder, and are not kept.

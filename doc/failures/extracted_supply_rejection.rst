Supply rejection lost to the drawn core
=======================================

With the input stage first extracted, the rejection of a signal on vdd at the differential output fell to 9.8 dB at
3.6 GHz at tt and 4.4 dB at 3.8 GHz at ff_cold, against 29.5 dB at its worst on the schematic. Below 100 MHz the two
agreed within 3 dB.

The first drawing placed each device row dummy, main, main, dummy. The dummy's nets spanned the whole row and the
main stage's only its middle, and the main stage's tracks were placed nearest their pins for bandwidth. INR carried
41.7 fF against 19.4 fF on IN, and INR to OUTR 9.6 fF against 3.9 fF from IN to OUTA. A supply signal then reached
the two stage outputs unequally, and the post-amplifier passed the difference. With every capacitance of the
dummy's nets set to its counterpart in the main stage, the same extracted netlist gave 29.4 dB.

The core is now drawn as its own mirror image about the centre line. Each device is split into two halves placed
main, dummy, main, dummy across its row, the dummy's half the mirror of the main stage's with every stage net
exchanged for its twin, so each net of one stage has the lengths, layers and neighbours of its counterpart. Each
stage net crosses the centre line once in each channel it uses.

Total capacitance on each net of the extraction (``signoff extract signoff/tia_core.toml tia_core``), in fF:

=========  ================  =================  ===============  ================
net        first, main       first, dummy       mirrored, main   mirrored, dummy
=========  ================  =================  ===============  ================
IN         19.4              41.7               27.8             30.7
OUT        9.2               22.8               12.6             12.8
X          8.6               11.0               9.8              9.8
Y          10.7              22.7               12.4             12.3
G3         8.5               15.2               6.8              6.9
S4         14.6              18.8               17.2             17.4
=========  ================  =================  ===============  ================

IN to OUTA and INR to OUTR now carry 4.6 fF each. The worst rejection from 10 MHz to 5 GHz, with the other blocks on
the schematic (``signoff sim signoff/hairo.toml supply --corner CORNER``, extracted core), is 29.2 dB at tt,
26.9 dB at ss_hot and 22.3 dB at ff_cold (at 4.0 GHz). The receiver's bandwidth at ss_hot in the same configuration
rose from 3.17 to 3.20 GHz (``signoff sim signoff/hairo.toml ac --corner ss_hot``), because the main stage's nets no
longer couple to the dummy's across the middle of each row. The rejection is now a row of ``signoff/hairo.toml``.

Offset loop's sense pair out of saturation
==========================================

The first offset loop sensed dp/dn with an NMOS pair loaded by PMOS diodes. The limiting amplifier's outputs sit
about 0.1 V under ``vdd``, so the pair's sources stood within 23 mV of the diodes' level at tt and the pair worked in
its linear region. The loop gain at 100 Hz was 22 dB and 26 mV of offset was left at dp/dn (``loop`` bench of a
design-time configuration with a stand-in amplifier, schematic, not kept).

Fix: the pair is folded. Its drains sit under PMOS current sources about 0.1 V below ``vdd`` and the signal is taken
through PMOS cascodes, so the pair keeps at least 0.19 V across it at every corner.

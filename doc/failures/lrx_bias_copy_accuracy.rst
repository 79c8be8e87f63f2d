Chain bias copy off at the fast and slow corners
================================================

The first cascoded chain bias, drawn like the front end's bias, passed 103.2 uA into the front end's reference input
at ff_hot. There the NMOS reference's Vgs falls to 0.44 V, and its bottom device and cascode both sat within 0.25 V,
near their linear region, where 20 mV of drain voltage between the reference and its leg moves the current by 2%.
A larger resistor (0.3 V) saturated the bottoms but left the leg's cascode in its linear region at ss_cold and
ss_hot, 4.4% low, because that leg drained below the PMOS reference's resistor (``bias`` bench of the design-time
configuration, schematic, not kept).

Fix: the NMOS bottoms run in strong inversion under weak-inversion cascodes with 0.1 V across the resistor, the leg
drains into the PMOS diode node itself, and the PMOS cascode gate has a branch of its own. The copy is within -0.24
to +0.57% at every corner.

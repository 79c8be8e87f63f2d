Middle nodes of the bias stacks while off
=========================================

With ``pd`` high the PMOS mirror's gate (gp) and cascode gate (cp) are pulled to ``vdd``, so both devices of each
PMOS stack are off and the node between them (p0 to p3) is held by nothing but leakage. In the ``off`` bench on the
schematic it settled 0.55 mV above ``vdd`` at ss_cold and 0.02 mV above it at ff_cold, so the row
``off_light_headroom`` (every node of the receiver under ``vdd``) failed there (``signoff sim`` of a design-time
configuration with the ``off`` bench, not kept).

Fix: four 0.5 um PMOS (``xsp0`` to ``xsp3``, gate ``pdb``) hold the middle nodes at ``vdd`` while off. The highest
node then sits under ``vdd`` at every corner (row ``off_light_headroom`` in ``signoff run signoff/hairo.toml``,
extracted receiver). The NMOS stacks' middle nodes sit at ground through their off devices and needed no switch.

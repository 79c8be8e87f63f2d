Chain bias leaking through its legs while off
=============================================

With ``pd`` high the PMOS gates are pulled to ``vdd``, so the NMOS legs that feed them hold off the whole supply.
Holding those legs' middle nodes at ``vss`` left the wide cascodes alone against ``vdd``, and the bias drew 1.53 uA
at ff_hot (``off`` bench of the design-time configuration, per-block supplies, schematic, not kept), a sixth of the
chain's limit.

Fix: those two middle nodes are held at ``vdd`` instead, so only the narrow bottom devices hold off the supply. The
bias draws 0.11 uA at ff_hot with every middle node held.

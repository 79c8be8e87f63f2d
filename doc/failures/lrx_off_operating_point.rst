Off current of the limiting receiver from an unsettled operating point
======================================================================

The first ``signoff run signoff/hairo_lrx.toml`` found no operating point of the chain with pd high at ss_cold
(schematic of ``la``, ``la_offset`` and ``lrx_bias``, the front end extracted). Gmin and source stepping failed, and
ngspice's transient fallback gave 12.79 uA into vdd with dp at 1.08025 V, above the 1.08 V supply, in ``lrx_off``.
The same fallback started the ``lrx_burst`` runs at ss_cold. Nodes between two off devices float, and the
fallback's ramp stops before they have settled.

``lrx_off`` and ``lrx_burst`` now put 1 TOhm from every node to ground (``rshunt``). The operating point then
converges by gmin stepping, and the same ``lrx_off`` deck at ss_cold gives 16.83 uA with dp at 1.08 V. The shunts
carry picoamperes a node, far under the 10 uA bound.

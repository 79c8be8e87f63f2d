Model fit stopped by a singular first matrix
============================================

With the core, post-amplifier and buffer all extracted, the ``model`` bench fails at ss_hot. ngspice's operating
point in the fit's transistor ac deck starts from a singular matrix (``Warning: singular matrix: check node
xdut.xfe.xdcoc.zero``), then converges by dynamic gmin stepping and writes its table. ``model/fit.py`` takes any
``singular matrix`` line of the log as a failed run, so the bench exits with 1 and rows ``model_bw``, ``model_zt``
and ``model_bandwidth`` have no figure at ss_hot.

Found by ``signoff sim signoff/hairo.toml model --corner ss_hot``. The other four corners pass (model bandwidth
within 0.52 to 0.76% of the transistors), and ss_hot passes with either block drawn alone (0.77% with the
post-amplifier, 0.66% with the buffer). The extracted post-amplifier holds six floating nets, the bodies of its
load resistors, each tied to ground through 1e15 Ohm by the extraction, as the core's extraction holds four.

With the degenerated post-amplifier and every block drawn, the same bench passes at every corner (``model`` in
``signoff run signoff/hairo.toml``, bandwidth error 0.69 to 1.20%), and none of its files under
``build/signoff/hairo/spec/model`` at the five corners holds the word "singular" (searched with grep).
The fit's log check is unchanged, so a singular first step would stop the bench again.

The operating point with pd high, which the fit adds for the model's supply current off, met the same warning at
ff_cold (``check node xdcoc.net_41_58_46_26``, the middle of a sense filter, while the dynamic gmin stepping ran),
so the bench stopped there. That operating point now runs with ``option rshunt=1e12``, a 1e12 Ohm resistor from
every node to ground, which adds about a picoampere a node to the fitted current off; the bench then passes at
ff_cold (``signoff sim signoff/hairo.toml model --corner ff_cold``) with no singular matrix in its log.

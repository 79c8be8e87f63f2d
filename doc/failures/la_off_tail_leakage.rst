Tail leakage with power down
============================

With ``pd`` high every tail's gate sits at vss, but each pair above it is on, because the loads hold the stage
outputs at vdd. With tails of 0.5 um units the amplifier drew 18.4 uA at ff_hot, of which 1.25 uA came through
each gain stage's tail and 3.8 uA through the output stage's (``off`` bench of a design-time configuration,
schematic, not kept). Pulling the followers' outputs to vss, which turns the first pair off, changed little.

Cause: the threshold falls with channel length in this process, so at ff_hot a 0.5 um device leaks about
9.5 nA/um at zero gate voltage against 1.2 nA/um for a 0.13 um one. The same leakage gives the chain 21.7 uA with
``pd`` high with ff devices at 1.08 V and 85 C (``make crossings``, ``doc/runs/crossings.txt``, schematic), against
24.6 uA at ff_hot (``signoff run signoff/hairo_lrx.toml``).

Fix, in the ten-stage versions of ``doc/failures/la_corner_closure.rst``, not in the amplifier as built: every tail
and reference unit is 0.13 um long (2 um for 20 uA), and the tail reference that holds each unit's drain at the
tails' level keeps their current ratio despite the short length. The followers' outputs still go to vss, so the first
pair stands off above its tail. The amplifier then draws 1.29 uA at ff_hot with ``pd`` high (``off`` bench,
schematic).

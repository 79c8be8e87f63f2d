Photodiode copy left open
=========================

LVS found the dummy's photodiode MIM (CPD) with its top plate unconnected: the TopMetal1 bridge from the plate was
not joined to the INR column above it, so INR and the plate were two nets. The bridge now runs from the plate to a
via stack at the foot of the INR column, and LVS matches.

Found by ``signoff run signoff/tia_core.toml`` (lvs) on an early drawing, whose report is not kept.

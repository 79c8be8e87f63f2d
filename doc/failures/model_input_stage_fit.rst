Input stage forms that did not fit
==================================

Two richer forms of the input stage were tried before the one in ``model/hairo_rx.va`` and dropped.

A common-gate input written from its equations, a current g1 (1 + A(s)) v into OUT with a two-pole booster gain
A(s), a level shifter conductance and an input capacitance, fitted jointly to the input impedance and the stage's
transimpedance from 50 MHz to 15 GHz, missed the input impedance by up to 2.8% and the transimpedance by up to 6.5%
below 6 GHz at tt (3.2% and 6.8% at ss_hot). The rational forms that the model uses miss by 0.6% and 2.9% there.

The transimpedance of the stage (pin current to v(outa, outr)) fitted with two zeros and three poles came out at
tt, ss_hot and ff_hot with a pole and a zero in the right half plane between 17 and 40 GHz, and at ss_cold once the
band reached 12 GHz, which would make the model unstable. Only ff_cold gave a third pole inside the band (4.2 GHz).
A Levenberg-Marquardt fit of a pair, a real pole and two zeros, whose poles cannot leave the left half plane, ran
its real pole out to infinity at four corners.

The stage therefore keeps one zero and a pole pair. Its largest error up to 8 GHz is 2.9% at tt and 4.8% at
ff_cold, and the model's bandwidth lies within 0.8% of the transistors at the five corners.

The common-gate fit was made on an exploratory copy of the block deck at tt and ss_hot, the others on the block
tables of ``signoff sim signoff/hairo.toml model`` at each corner, all with the core extracted and with numpy
outside the bench. None of them is kept.

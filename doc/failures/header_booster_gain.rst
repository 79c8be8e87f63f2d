Headers over the booster loads
==============================

A PMOS header between ``vdd`` and each booster load R_Y opens the load while off. Drawn at 40 um in series with the
602 Ohm R_Y, its channel added 32 to 66 Ohm (ff_cold to ss_hot), raising the booster's gain by 5 to 11%. On the
schematic, ``step_in_ringing`` at ff_cold rose from 7.2 to 9.1% (limit 10%) and ``step_out_overshoot`` from 12.7 to
13.9% (limit 15%), with the receiver's bandwidth 2% higher at ss_hot (``signoff sim`` of the ``ac`` and ``step``
benches on a design-time configuration at ss_hot and ff_cold, not kept; the extracted receiver had less margin).

Fix: the header is 80 um wide (16 to 33 Ohm), R_Y is 24 Ohm shorter (578 Ohm, 602 Ohm with the header at tt), and
the VB2 replica has a header a tenth as wide above its resistor shortened alike, so VB2 still tracks Y. The same
runs then gave 7.2% and 13.0% at ff_cold; with every block extracted ``step_in_ringing`` is 8.17% and
``step_out_overshoot`` 13.1% at ff_cold (``signoff run signoff/hairo.toml``).

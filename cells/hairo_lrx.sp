* wires from the buffer's outputs to the limiting amplifier's inputs, placed beside the buffer (Metal3, 0.3 um
* wide, 50 um, 66.3 aF/um to substrate); the front end's own outp/outn wires are in hairo_wires
.subckt lrx_wires outp outn vss
cw_outp outp vss 3.32f
cw_outn outn vss 3.32f
.ends lrx_wires

* limiting receiver with the amplifier's offset loop open at ctl and corr
.subckt lrx_open iin dp dn iref pd ctl corr vdd vss
xbias iref iref_fe ib_la pd vdd vss lrx_bias
xrx iin outp outn iref_fe pd vdd vss hairo_rx
xla outp outn dp dn tapp tapn ctl corr ib_la pd vdd vss la_open
xwires outp outn vss lrx_wires
.ends lrx_open

.subckt hairo_lrx iin dp dn iref pd vdd vss
xlrx iin dp dn iref pd ctl ctl vdd vss lrx_open
.ends hairo_lrx

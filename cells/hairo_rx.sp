* wires between the blocks, sized from the floorplan drawn to scale by layout/floorplan.py (Metal3, 0.3 um wide,
* capacitance to substrate from the kit's extraction rules); the two nets of each pair have equal length
.subckt hairo_wires in inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc vss
cw_in in vss 5.17f
cw_inr inr vss 5.17f
cw_outa outa vss 3.56f
cw_outr outr vss 3.56f
cw_amp_p amp_p vss 2.11f
cw_amp_n amp_n vss 2.11f
cw_outp outp vss 6.97f
cw_outn outn vss 6.97f
cw_ib_core ib_core vss 0.74f
cw_ib_pa ib_pa vss 5.93f
cw_ib_buf ib_buf vss 7.67f
cw_ib_dcoc ib_dcoc vss 12.41f
.ends hairo_wires

* cancellation loop open at ctl and sg
.subckt hairo_fe iin outp outn iref pd ctl sg vdd vss
xbias iref ib_core ib_dcoc ib_pa ib_buf pd vdd vss bias
xcore iin inr outa outr ib_core pd vdd vss tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd vss postamp
xbuffer amp_p amp_n outp outn ib_buf pd vdd vss obuf
xdcoc outp outn iin inr ctl sg ib_dcoc pd vdd vss dcoc
xwires iin inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc vss hairo_wires
.ends hairo_fe

.subckt hairo_rx iin outp outn iref pd vdd vss
xfe iin outp outn iref pd ctl ctl vdd vss hairo_fe
.ends hairo_rx

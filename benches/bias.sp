HAIRO bias: each bias output's current into its own block, in the receiver's chain
.include cells/hairo_rx.sp
.include cells/tia_core.sp
.include cells/postamp.sp
.include cells/obuf.sp
.include cells/dcoc.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode capacitance and series resistance, no light
cpd pd 0 100f
rpd pd in 20

* receiver chain as in hairo_rx, with an ammeter in each bias line
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown vdd 0 bias
vcore ib_core core_ib 0
vpostamp ib_pa postamp_ib 0
vbuffer ib_buf buffer_ib 0
vdcoc dcoc_ib ib_dcoc 0
xcore in inr outa outr core_ib pdown vdd 0 tia_core
xpostamp outa outr amp_p amp_n postamp_ib vdd 0 postamp
xbuffer amp_p amp_n outp outn buffer_ib pdown vdd 0 obuf
xdcoc outp outn in inr ctl ctl dcoc_ib pdown vdd 0 dcoc
xwires in inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 50f
cloadn outn 0 50f

.control
set wr_singlescale
set wr_vecnames
op
let core = i(vcore)
let postamp = i(vpostamp)
let buffer = i(vbuffer)
let dcoc = i(vdcoc)
wrdata bias.dat core postamp buffer dcoc
.endc
.end

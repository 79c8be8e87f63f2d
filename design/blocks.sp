HAIRO blocks: supply current and power of each block with no light
.include cells/hairo_rx.sp
.include cells/bias.sp
.include cells/postamp.sp
.include cells/obuf.sp
.include cells/dcoc.sp

* one ammeter in each block's supply pin
vdd vdd 0 {vdd}
vbias vdd vdd_bias 0
vcore vdd vdd_core 0
vpostamp vdd vdd_postamp 0
vbuffer vdd vdd_buffer 0
vdcoc vdd vdd_dcoc 0
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode parasitics
cpd pd 0 100f
rpd pd in 20

* receiver chain as in hairo_rx, with a supply net for each block
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown vdd_bias 0 bias
xcore in inr outa outr ib_core pdown vdd_core 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd_postamp 0 postamp
xbuffer amp_p amp_n outp outn ib_buf pdown vdd_buffer 0 obuf
xdcoc outp outn in inr ctl ctl ib_dcoc pdown vdd_dcoc 0 dcoc
xwires in inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 50f
cloadn outn 0 50f

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vdd) @iref[current] vdd#branch vbias#branch vcore#branch vpostamp#branch vbuffer#branch vdcoc#branch
tran 10p 10n
let supply = -vdd#branch * v(vdd)
let bias = vbias#branch * v(vdd)
let tia_core = vcore#branch * v(vdd)
let postamp = vpostamp#branch * v(vdd)
let obuf = vbuffer#branch * v(vdd)
let dcoc = vdcoc#branch * v(vdd)
let reference = @iref[current] * v(vdd)
let level = v(vdd)
wrdata blocks.dat supply level bias tia_core postamp obuf dcoc reference
.endc
.end

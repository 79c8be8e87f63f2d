HAIRO dcoc: cancellation sink current against DC light, up to and past full control, in the receiver's chain
.include cells/hairo_rx.sp
.include cells/bias.sp
.include cells/tia_core.sp
.include cells/postamp.sp
.include cells/obuf.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode with its dc light
ipd 0 pd dc 0
cpd pd 0 100f
rpd pd in 20

* receiver chain as in hairo_rx, with an ammeter into each sink
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown vdd 0 bias
xcore in inr outa outr ib_core pdown vdd 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd 0 postamp
xbuffer amp_p amp_n outp outn ib_buf pdown vdd 0 obuf
vsink in sink_drain 0
vreplica inr replica_drain 0
xdcoc outp outn sink_drain replica_drain ctl ctl ib_dcoc pdown vdd 0 dcoc
xwires in inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 50f
cloadn outn 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(in) v(ctl) v(outp) v(outn) vsink#branch vreplica#branch
dc ipd 0 1.2m 10u
let sink = vsink#branch
let replica = vreplica#branch
let vin = v(in)
let vctl = v(ctl)
let vout = v(outp) - v(outn)
wrdata sink.dat sink replica vin vctl vout
.endc
.end

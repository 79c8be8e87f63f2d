HAIRO offset: buffer output offset with no light, and the cancellation sinks' currents
.include cells/hairo_rx.sp
.include cells/bias.sp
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
rpd pd iin 20

* receiver chain as in hairo_rx, with an ammeter into each sink's drain
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown vdd 0 bias
xcore iin inr outa outr ib_core pdown vdd 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd 0 postamp
xbuffer amp_p amp_n outp outn ib_buf pdown vdd 0 obuf
vsink iin sink_drain 0
vreplica inr replica_drain 0
xdcoc outp outn sink_drain replica_drain ctl ctl ib_dcoc pdown vdd 0 dcoc
xwires iin inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let vos = 1000 * (v(outp) - v(outn))
let sink = 1e6 * i(vsink)
let replica = 1e6 * i(vreplica)
echo "vos_mv = $&vos"
echo "sink_ua = $&sink"
echo "replica_ua = $&replica"
.endc
.end

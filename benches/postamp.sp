HAIRO postamp: post-amplifier gain and bandwidth from v(outa, outr) to v(amp_p, amp_n), in the closed receiver chain
.include cells/hairo_rx.sp
.include cells/bias.sp
.include cells/tia_core.sp
.include cells/obuf.sp
.include cells/dcoc.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode
ipd 0 pd dc 0 ac 1
cpd pd 0 100f
rpd pd in 20

* receiver chain as in hairo_rx, written out so that the post-amplifier's ports are nets of the deck
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown vdd 0 bias
xcore in inr outa outr ib_core pdown vdd 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd 0 postamp
xbuffer amp_p amp_n outp outn ib_buf pdown vdd 0 obuf
xdcoc outp outn in inr ctl ctl ib_dcoc pdown vdd 0 dcoc
xwires in inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 50f
cloadn outn 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(outa) v(outr) v(amp_p) v(amp_n)
ac dec 50 10meg 50g
let zt = abs(v(outp) - v(outn))
wrdata ac.dat zt
let gain = abs(v(amp_p) - v(amp_n)) / abs(v(outa) - v(outr))
wrdata postamp.dat gain
.endc
.end

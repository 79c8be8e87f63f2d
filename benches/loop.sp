HAIRO loop: cancellation loop gain through a Tian probe between ctl and sg, and the closed-loop low cut-off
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

* photodiode with its dc light
ipd 0 pd dc {ipd_dc} ac 0
cpd pd 0 100f
rpd pd iin 20

* receiver chain as in hairo_fe, written out so that the sense filter's node is reached in the drawn dcoc
xbias iref ib_core ib_dcoc ib_pa ib_buf pdown vdd 0 bias
xcore iin inr outa outr ib_core pdown vdd 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd 0 postamp
xbuffer amp_p amp_n outp outn ib_buf pdown vdd 0 obuf
xdcoc outp outn iin inr ctl sg ib_dcoc pdown vdd 0 dcoc
xwires iin inr outa outr amp_p amp_n outp outn ib_core ib_pa ib_buf ib_dcoc 0 hairo_wires
cloadp outp 0 50f
cloadn outn 0 50f

* probe: voltage from the OTA output (ctl) to the sink gate (sg), current into sg
vprobe sg ctl dc 0 ac 0
iprobe 0 sg dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(sg) vprobe#branch v(outp) v(outn) v(xdcoc.senp_lp)

alter @vprobe[acmag] = 1
ac dec 20 100 1g
let re_vb1 = real(v(sg))
let im_vb1 = imag(v(sg))
let re_ip1 = -real(vprobe#branch)
let im_ip1 = -imag(vprobe#branch)
wrdata loop1.dat re_vb1 im_vb1 re_ip1 im_ip1
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let re_vb2 = real(v(sg))
let im_vb2 = imag(v(sg))
let re_ip2 = -real(vprobe#branch)
let im_ip2 = -imag(vprobe#branch)
wrdata loop2.dat re_vb2 im_vb2 re_ip2 im_ip2

alter @iprobe[acmag] = 0
alter @ipd[acmag] = 1
ac dec 20 1k 1g
let zt = abs(v(outp) - v(outn))
wrdata closed.dat zt
let sense = abs(v(xdcoc.senp_lp)) / abs(v(outp))
wrdata filter.dat sense
.endc
.end

LRX loop: the limiting amplifier's offset loop gain through a Tian probe between ctl and corr, and the chain's low cut-off
.include cells/hairo_rx.sp
.include cells/la.sp
.include cells/hairo_lrx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode with its dc light
ipd 0 pd dc {ipd_dc} ac 0
cpd pd 0 100f
rpd pd iin 20

xdut iin dp dn iref pdown ctl corr vdd 0 lrx_open
cloadp dp 0 50f
cloadn dn 0 50f

* probe: voltage from the loop's output (ctl) to the correction input (corr), current into corr
vprobe corr ctl dc 0 ac 0
iprobe 0 corr dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(corr) vprobe#branch v(dp) v(dn) v(xdut.xla.xoffset.senp_lp)

alter @vprobe[acmag] = 1
ac dec 20 100 1g
let re_vb1 = real(v(corr))
let im_vb1 = imag(v(corr))
let re_ip1 = -real(vprobe#branch)
let im_ip1 = -imag(vprobe#branch)
wrdata loop1.dat re_vb1 im_vb1 re_ip1 im_ip1
alter @vprobe[acmag] = 0
alter @iprobe[acmag] = 1
ac dec 20 100 1g
let re_vb2 = real(v(corr))
let im_vb2 = imag(v(corr))
let re_ip2 = -real(vprobe#branch)
let im_ip2 = -imag(vprobe#branch)
wrdata loop2.dat re_vb2 im_vb2 re_ip2 im_ip2

alter @iprobe[acmag] = 0
alter @ipd[acmag] = 1
ac dec 20 1k 1g
let zt = abs(v(dp) - v(dn))
wrdata closed.dat zt
let sense = abs(v(xdut.xla.xoffset.senp_lp)) / abs(v(dp))
wrdata filter.dat sense
.endc
.end

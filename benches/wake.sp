HAIRO wake: pd falls, the receiver wakes under DC light, and pd rises again
.include cells/hairo_rx.sp

* the reference comes from vdd, outside the ammeter
vdd vdd 0 {vdd}
vsupply vdd supply 0
iref vdd iref 100u

* host's pd: high to 0.3 us, low to 3.3 us, 100 ps edges, behind 1 kOhm
* vshift takes the host low for the settled operating point
vhost host shift pwl(0 {vdd} 300n {vdd} 300.1n 0 3300n 0 3300.1n {vdd})
vshift shift 0 dc 0
rhost host pdown 1k

* photodiode with its dc light
ipd 0 pd dc {ipd_dc}
cpd pd 0 100f
rpd pd iin 20

xdut iin outp outn iref pdown supply 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

* 2 ns steps resolve the sense filter and the booster's coupling, as in the power-up run
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
let low = -@vdd[dc]
alter @vshift[dc] = $&low
op
let settled = vsupply#branch
wrdata settled.dat settled
destroy all
alter @vshift[dc] = 0
save v(outp) v(outn) v(xdut.ctl) vsupply#branch v(host) v(iin) v(supply)
tran 2n 4.5u 0 2n
let vout = v(outp) - v(outn)
let ctl = v(xdut.ctl)
let current = vsupply#branch
let host = v(host)
let input = v(iin)
let rail = v(supply)
wrdata wake.dat vout ctl current host input rail
.endc
.end

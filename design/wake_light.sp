HAIRO wake under 1 mA: pd falls under 1 mA of DC light, which later returns to 200 uA
.include cells/hairo_rx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u

* host's pd: high to 0.3 us, then low, 100 ps edges, behind 1 kOhm
vhost host 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rhost host pdown 1k

* photodiode: 1 mA until 3.3 us, then 200 uA after a 100 ns ramp
ipd 0 pd pwl(0 1m 3300n 1m 3400n 200u)
cpd pd 0 100f
rpd pd iin 20

xdut iin outp outn iref pdown vdd 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(iin) v(xdut.ctl) v(vdd)
tran 2n 7.4u 0 2n
let vout = v(outp) - v(outn)
let input = v(iin)
let ctl = v(xdut.ctl)
let rail = v(vdd)
wrdata recovery.dat vout input ctl rail
.endc
.end

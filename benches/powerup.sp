HAIRO powerup: supply and 100 uA reference ramped from zero in 1 us under DC light
.include cells/hairo_rx.sp

* supply and reference ramps
vdd vdd 0 pwl(0 0 1u {vdd})
iref vdd iref pwl(0 0 1u 100u)
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode with its dc light
* The photodiode has no junction of its own, so with light and no supply the input rises to several volts until the
* sinks turn on during the ramp.
ipd 0 pd dc {ipd_dc}
cpd pd 0 100f
rpd pd iin 20

xdut iin outp outn iref pdown vdd 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

* 5 ns steps resolve the 7 MHz sense filter and the booster's 150 ns coupling
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.ctl) v(vdd)
tran 5n 20u 0 5n
let vout = v(outp) - v(outn)
let ctl = v(xdut.ctl)
let supply = v(vdd)
wrdata powerup.dat vout ctl supply
.endc
.end

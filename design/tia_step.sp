tia_core response to a 10 uA current step
.include corner.inc
.include cells/tia_core.sp

* supplies and bias
vdd vdd 0 {vdd}
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k
iib vdd ib 20u
xcore in inr outa outr ib pdown vdd 0 tia_core

* photodiode parasitics, dcoc sinks and postamp input
.include design/tia_harness.sp

* photodiode
iin 0 pd pwl(0 0 1n 0 1.03n 10u)
chold xcore.xmain.y 0 1e-21

.options method=gear reltol=1e-4

.control
tran 0.5p 4n 0 1p
let out = v(outa, outr)
let vin = v(in)

* levels before the step and after settling
meas tran out_start avg out from=0.8n to=1n
meas tran out_end avg out from=3.5n to=4n
meas tran in_start avg vin from=0.8n to=1n
meas tran in_end avg vin from=3.5n to=4n
let out_step = out_end - out_start
let in_step = in_end - in_start

* first peak, the dip after it and the second peak, each relative to the step
meas tran out_peak max out from=1n to=4n
meas tran in_peak max vin from=1n to=4n
let out_high = out_start + 0.999 * (out_peak - out_start)
meas tran t_peak when out=out_high rise=1
meas tran out_dip min out from=t_peak to=4n
let out_low = out_start + 1.001 * (out_dip - out_start)
meas tran t_dip when out=out_low fall=last
meas tran out_second max out from=t_dip to=4n
let overshoot_out = 100 * (out_peak - out_end) / out_step
let dip_out = 100 * (out_end - out_dip) / out_step
let ring_out = 100 * (out_second - out_end) / out_step
let overshoot_in = 100 * (in_peak - in_end) / in_step
let zt_step = out_step / 10u
print out_step zt_step overshoot_out dip_out ring_out overshoot_in
.endc
.end

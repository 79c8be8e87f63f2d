* the limiting receiver with its supply, reference, photodiode parasitics and loads
.include cells/hairo_rx.sp
.include cells/la.sp
.include cells/hairo_lrx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode capacitance and series resistance; each bench adds its current into pd
cpd pd 0 100f
rpd pd iin 20

xdut iin dp dn iref pdown vdd 0 hairo_lrx
cloadp dp 0 50f
cloadn dn 0 50f

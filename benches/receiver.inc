* the receiver with its supply, reference, photodiode parasitics and loads
.include cells/hairo_rx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode capacitance and series resistance; each bench adds its current into pd
cpd pd 0 100f
rpd pd iin 20

xdut iin outp outn iref pdown vdd 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

HAIRO off: supply current, outputs and node voltages with pd high, under DC light
.include cells/hairo_rx.sp

* the reference comes from vdd, outside the ammeter
vdd vdd 0 {vdd}
vsupply vdd supply 0
iref vdd iref 100u

* pd driven high by the host's logic, behind 1 kOhm
vhost host 0 dc {vdd}
rhost host pdown 1k

* photodiode with its dc light
ipd 0 pd dc {ipd_dc}
cpd pd 0 100f
rpd pd iin 20

xdut iin outp outn iref pdown supply 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
print all > nodes.txt
let supply_ua = 1e6 * vsupply#branch
let out_diff_mv = 1e3 * abs(v(outp) - v(outn))
let out_level_v = (v(outp) + v(outn)) / 2
let input_v = v(iin)
echo "supply_ua = $&supply_ua"
echo "out_diff_mv = $&out_diff_mv"
echo "out_level_v = $&out_level_v"
echo "input_v = $&input_v"
.endc
.end

LRX off: supply current of the chain and its output levels with pd high, no light
.include cells/hairo_rx.sp
.include cells/la.sp
.include cells/hairo_lrx.sp

* the reference comes from vdd, outside the ammeter
vdd vdd 0 {vdd}
vsupply vdd supply 0
iref vdd iref 100u

* pd driven high by the host's logic, behind 1 kOhm
vhost host 0 dc {vdd}
rhost host pdown 1k

* photodiode capacitance and series resistance, no light
cpd pd 0 100f
rpd pd iin 20

xdut iin dp dn iref pdown supply 0 hairo_lrx
cloadp dp 0 50f
cloadn dn 0 50f

* A 1 TOhm shunt on every node lets the operating point with pd high converge at ss_cold, where nodes between
* off devices float and ngspice's transient fallback stops short of the settled state.
.options rshunt=1e12

.control
op
let supply_ua = 1e6 * vsupply#branch
let out_diff_mv = 1e3 * abs(v(dp) - v(dn))
let dp_v = v(dp)
let dn_v = v(dn)
echo "supply_ua = $&supply_ua"
echo "out_diff_mv = $&out_diff_mv"
echo "dp_v = $&dp_v"
echo "dn_v = $&dn_v"
.endc
.end

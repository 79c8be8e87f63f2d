LRX power: the limiting amplifier and the chain's bias through their own ammeter, no light
.include cells/hairo_rx.sp
.include cells/hairo_lrx.sp

vdd vdd 0 {vdd}
vla vdd supply_la 0
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode capacitance and series resistance, no light
cpd pd 0 100f
rpd pd iin 20

* chain as in hairo_lrx, the front end fed from vdd
xbias iref iref_fe ib_la pdown supply_la 0 lrx_bias
xrx iin outp outn iref_fe pdown vdd 0 hairo_rx
xwires outp outn 0 lrx_wires
xla outp outn dp dn tapp tapn ib_la pdown supply_la 0 la
cloadp dp 0 50f
cloadn dn 0 50f

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(vdd) vla#branch vdd#branch
tran 10p 10n
let supply_power = vla#branch * v(vdd)
wrdata power.dat supply_power
meas tran chain_current avg vdd#branch from=8n to=10n
let chain_mw = -1e3 * chain_current * v(vdd)[0]
echo "chain_mw = $&chain_mw"
.endc
.end

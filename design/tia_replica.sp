tia_core vb2 replica current at 0.95, 1 and 1.05 times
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

* extra replica current, a negative value lowers it
ireplica xcore.vb2 0 0

.control
op
let i_rep = @n.xcore.xmr.nsg13_lv_nmos[ids]
print i_rep
set replica_current = "$&i_rep"
foreach scale 0.95 1.05 1.0
  let extra = ($scale - 1) * $replica_current
  alter ireplica dc = $&extra
  op
  let v_in = v(in)
  let i_m2 = @n.xcore.xmain.xm2.nsg13_lv_nmos[ids]
  let i_m3 = @n.xcore.xmain.xm3.nsg13_lv_nmos[ids]
  let v_b2 = v(xcore.vb2)
  let v_y = v(xcore.xmain.y)
  echo "replica_scale = $scale"
  print v_in i_m2 i_m3 v_b2 v_y
end
.endc
.end

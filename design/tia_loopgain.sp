tia booster loop gain at the gate of m1
.include corner.inc
* tia_core with m1 gate opened at g1 and rejoined to y by vbreak, made by make design
.include build/design/tia_core_probed.sp

* supplies and bias
vdd vdd 0 {vdd}
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k
iib vdd ib 20u
xcore in inr outa outr ib pdown vdd 0 tia_core

* photodiode parasitics, dcoc sinks and postamp input
.include design/tia_harness.sp

* tian probe: vbreak of the main stage, and a current into the gate of m1
iprobe 0 xcore.xmain.g1 dc 0 ac 0

.control
alter v.xcore.xmain.vbreak ac = 1
alter iprobe ac = 0
ac dec 50 1e4 1e11
let v_first = v(xcore.xmain.g1)
let i_first = i(v.xcore.xmain.vbreak)
alter v.xcore.xmain.vbreak ac = 0
alter iprobe ac = 1
ac dec 50 1e4 1e11
let v_second = v(xcore.xmain.g1)
let i_second = i(v.xcore.xmain.vbreak)
let loop = -1 / (1 - 1 / (2 * (ac1.i_first * v_second - ac1.v_first * i_second) + ac1.v_first + i_second))
let loop_db = db(loop)
let loop_phase = 180 / pi * cph(loop)

* the loop is ac coupled, so its flat gain is read at 100 MHz
meas ac gain_mid_db find loop_db at=100e6
meas ac f_cross when loop_db=0 fall=last
meas ac phase_cross find loop_phase at=f_cross
let phase_margin = 180 + phase_cross
meas ac gain_low_db find loop_db at=1e4
print gain_mid_db f_cross phase_margin gain_low_db
.endc
.end

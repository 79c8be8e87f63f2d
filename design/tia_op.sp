tia_core operating point
.include corner.inc
.include cells/tia_core.sp

* supplies and bias
vdd vdd 0 {vdd}
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k
vcore vddc 0 {vdd}
iib vdd ib 20u
xcore in inr outa outr ib pdown vddc 0 tia_core

* photodiode parasitics, dcoc sinks and postamp input
.include design/tia_harness.sp

* photodiode
iin 0 pd dc 0 ac 1
chold xcore.xmain.y 0 1e-21

.control
op
let i_m1 = @n.xcore.xmain.xm1.nsg13_lv_nmos[ids]
let i_m2 = @n.xcore.xmain.xm2.nsg13_lv_nmos[ids]
let i_m3 = @n.xcore.xmain.xm3.nsg13_lv_nmos[ids]
let i_m4 = @n.xcore.xmain.xm4.nsg13_lv_nmos[ids]
let i_core = -i(vcore)
let v_in = v(in)
let v_x = v(xcore.xmain.x)
let v_y = v(xcore.xmain.y)
let v_out = v(outa)
let v_outr = v(outr)
let v_b2 = v(xcore.vb2)
let v_ib = v(ib)
let vgs_m1 = @n.xcore.xmain.xm1.nsg13_lv_nmos[vgs]
let gm_m1 = @n.xcore.xmain.xm1.nsg13_lv_nmos[gm]
let gm_m2 = @n.xcore.xmain.xm2.nsg13_lv_nmos[gm]
let gm_m3 = @n.xcore.xmain.xm3.nsg13_lv_nmos[gm]
let sat_m1 = @n.xcore.xmain.xm1.nsg13_lv_nmos[vds] - @n.xcore.xmain.xm1.nsg13_lv_nmos[vdss]
let sat_m2 = @n.xcore.xmain.xm2.nsg13_lv_nmos[vds] - @n.xcore.xmain.xm2.nsg13_lv_nmos[vdss]
let sat_m3 = @n.xcore.xmain.xm3.nsg13_lv_nmos[vds] - @n.xcore.xmain.xm3.nsg13_lv_nmos[vdss]
let sat_m4 = @n.xcore.xmain.xm4.nsg13_lv_nmos[vds] - @n.xcore.xmain.xm4.nsg13_lv_nmos[vdss]
print i_m1 i_m2 i_m3 i_m4 i_core
print v_in v_x v_y v_out v_outr v_b2 v_ib vgs_m1
print gm_m1 gm_m2 gm_m3 sat_m1 sat_m2 sat_m3 sat_m4

* input capacitance with y held at ac ground, seen past the 20 ohm
alter chold = 1
ac lin 1 1e9 1e9
let y_in = (v(pd) - v(in)) / 20 / v(in)
let c_in = imag(y_in) / (2 * pi * 1e9)
print c_in
alter chold = 1e-21

* booster coupling corner
ac dec 50 1e4 1e9
let couple = mag(v(xcore.xmain.g3) / v(xcore.xmain.x))
let couple_mid = couple[length(couple) - 1]
let fc_level = couple_mid / sqrt(2)
let f_couple = 0
meas ac f_couple when couple=fc_level rise=1
print f_couple couple_mid
.endc
.end

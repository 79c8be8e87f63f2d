HAIRO input load: level, current and capacitance of the main stage output OUT in the receiver
.include design/receiver_chain.inc

* a test current into OUT
itest 0 outa dc 0 ac 0

.control
op
let v_out = v(outa)
let drop = 1000 * (v(vdd) - v(outa))
let i1 = 1e6 * @n.xcore.xmain.xm1.nsg13_lv_nmos[ids]
let m1_margin = 1000 * (@n.xcore.xmain.xm1.nsg13_lv_nmos[vds] - @n.xcore.xmain.xm1.nsg13_lv_nmos[vdss])
echo "v_out = $&v_out"
echo "drop_mv = $&drop"
echo "i_m1_ua = $&i1"
echo "m1_margin_mv = $&m1_margin"

* output admittance at 1 GHz, the loop and the booster running
alter itest acmag = 1
ac lin 1 1g 1g
let admittance = 1 / v(outa)
let c_out = 1e15 * imag(admittance) / (2 * pi * 1e9)
let r_out = 1 / real(admittance)
echo "c_out_ff = $&c_out"
echo "r_out_ohm = $&r_out"
.endc
.end

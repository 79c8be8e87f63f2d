HAIRO input load: level, current and capacitance of the main stage output OUT in the receiver
.include cells/bias.sp
.include cells/tia_core.sp
.include cells/postamp.sp
.include cells/obuf.sp
.include cells/dcoc.sp

vdd vdd 0 {vdd}
iref vdd iref 100u

* photodiode parasitics, and a test current into OUT
cpd pd 0 100f
rpd pd in 20
itest 0 outa dc 0 ac 0

* receiver chain as in hairo_rx, written out so that OUT is a net of the deck
xbias iref ib_core ib_dcoc ib_pa ib_buf vdd 0 bias
xcore in inr outa outr ib_core vdd 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd 0 postamp
xbuffer amp_p amp_n outp outn ib_buf vdd 0 obuf
xdcoc outp outn in inr ctl ctl ib_dcoc vdd 0 dcoc
cloadp outp 0 50f
cloadn outn 0 50f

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

HAIRO input source: the pmos source beside R_O in the main stage of the variant
.include cells/bias.sp
.include cells/tia_core.sp
.include cells/postamp.sp
.include cells/obuf.sp
.include cells/dcoc.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
cpd pd 0 100f
rpd pd in 20

* receiver chain as in hairo_rx
xbias iref ib_core ib_dcoc ib_pa ib_buf vdd 0 bias
xcore in inr outa outr ib_core vdd 0 tia_core
xpostamp outa outr amp_p amp_n ib_pa vdd 0 postamp
xbuffer amp_p amp_n outp outn ib_buf vdd 0 obuf
xdcoc outp outn in inr ctl ctl ib_dcoc vdd 0 dcoc
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let source = 1e6 * @n.xcore.xmain.xpo.nsg13_lv_pmos[ids]
let margin = 1000 * (@n.xcore.xmain.xpo.nsg13_lv_pmos[vds] - @n.xcore.xmain.xpo.nsg13_lv_pmos[vdss])
let share = 100 * @n.xcore.xmain.xpo.nsg13_lv_pmos[ids] / @n.xcore.xmain.xm1.nsg13_lv_nmos[ids]
echo "i_source_ua = $&source"
echo "source_margin_mv = $&margin"
echo "source_share_pct = $&share"
.endc
.end

HAIRO op: operating point of the main input stage, the post-amplifier tail, the buffer sinks and the sink
.include benches/receiver.inc

.control
op
let m1_margin = 1000 * (@n.xdut.xfe.xcore.xmain.xm1.nsg13_lv_nmos[vds] - @n.xdut.xfe.xcore.xmain.xm1.nsg13_lv_nmos[vdss])
let m2_margin = 1000 * (@n.xdut.xfe.xcore.xmain.xm2.nsg13_lv_nmos[vds] - @n.xdut.xfe.xcore.xmain.xm2.nsg13_lv_nmos[vdss])
let m4_margin = 1000 * (@n.xdut.xfe.xcore.xmain.xm4.nsg13_lv_nmos[vds] - @n.xdut.xfe.xcore.xmain.xm4.nsg13_lv_nmos[vdss])
let tail_margin = 1000 * (@n.xdut.xfe.xpostamp.xmtp.nsg13_lv_nmos[vds] - @n.xdut.xfe.xpostamp.xmtp.nsg13_lv_nmos[vdss])
let sink_margin = 1000 * (@n.xdut.xfe.xbuffer.xm3.nsg13_lv_nmos[vds] - @n.xdut.xfe.xbuffer.xm3.nsg13_lv_nmos[vdss])
let i1 = 1e6 * @n.xdut.xfe.xcore.xmain.xm1.nsg13_lv_nmos[ids]
let i2 = 1e6 * @n.xdut.xfe.xcore.xmain.xm2.nsg13_lv_nmos[ids]
let i3 = 1e6 * @n.xdut.xfe.xcore.xmain.xm3.nsg13_lv_nmos[ids]
let i4 = 1e6 * @n.xdut.xfe.xcore.xmain.xm4.nsg13_lv_nmos[ids]
let sink = 1e6 * @n.xdut.xfe.xdcoc.xsink.nsg13_lv_nmos[ids]
let v_in = v(iin)
let v_x = v(xdut.xfe.xcore.xmain.x)
let v_y = v(xdut.xfe.xcore.xmain.y)
let v_out = v(xdut.xfe.outa)
let v_cm = (v(outp) + v(outn)) / 2
echo "m1_margin_mv = $&m1_margin"
echo "m2_margin_mv = $&m2_margin"
echo "m4_margin_mv = $&m4_margin"
echo "tail_margin_mv = $&tail_margin"
echo "sink_margin_mv = $&sink_margin"
echo "i1_ua = $&i1"
echo "i2_ua = $&i2"
echo "i3_ua = $&i3"
echo "i4_ua = $&i4"
echo "dcoc_sink_ua = $&sink"
echo "v_in = $&v_in"
echo "v_x = $&v_x"
echo "v_y = $&v_y"
echo "v_out = $&v_out"
echo "v_outcm = $&v_cm"
.endc
.end

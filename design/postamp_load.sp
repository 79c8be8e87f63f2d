HAIRO postamp load: share of the pmos source, its headroom, and the level and capacitance of the output
.include design/receiver_chain.inc

* a test current into the post-amplifier output that drives outp
itest 0 amp_p dc 0 ac 0

.control
op
let v_amp = v(amp_p)
let source = 1e6 * @n.xpostamp.xmp2.nsg13_lv_pmos[ids]
let side = 1e6 * @n.xpostamp.xm2.nsg13_lv_nmos[ids]
let share = 100 * source / side
let margin = 1000 * (@n.xpostamp.xmp2.nsg13_lv_pmos[vds] - @n.xpostamp.xmp2.nsg13_lv_pmos[vdss])
let tail_margin = 1000 * (@n.xpostamp.xmtp.nsg13_lv_nmos[vds] - @n.xpostamp.xmtp.nsg13_lv_nmos[vdss])
echo "v_amp = $&v_amp"
echo "i_source_ua = $&source"
echo "i_side_ua = $&side"
echo "source_share_pct = $&share"
echo "source_margin_mv = $&margin"
echo "tail_margin_mv = $&tail_margin"

* output admittance at 1 GHz
alter itest acmag = 1
ac lin 1 1g 1g
let admittance = 1 / v(amp_p)
let c_amp = 1e15 * imag(admittance) / (2 * pi * 1e9)
let r_amp = 1 / real(admittance)
echo "c_amp_ff = $&c_amp"
echo "r_amp_ohm = $&r_amp"
.endc
.end

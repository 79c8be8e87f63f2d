HAIRO input source: the pmos source beside R_O in the main stage of the variant
.include design/receiver_chain.inc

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

receiver with the cancellation loop's sense inputs swapped, to show the sign of the loop
* hairo_rx with senp and senn exchanged, made by make design
.include build/design/hairo_rx_swapped.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

cpd pd 0 100f
rpd pd iin 20

xdut iin outp outn iref pdown vdd 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

.control
op
let vos = 1000 * (v(outp) - v(outn))
let sink = 1e6 * @n.xdut.xfe.xdcoc.xsink.nsg13_lv_nmos[ids]
let ctl = v(xdut.ctl)
echo "vos_mv = $&vos"
echo "sink_ua = $&sink"
echo "ctl_v = $&ctl"
.endc
.end

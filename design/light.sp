HAIRO light: differential output offset against DC photocurrent, cancellation loop closed
.include benches/receiver.inc

* photodiode current
ipd 0 pd dc 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(iin) v(xdut.ctl) v(vdd)
save @n.xdut.xfe.xdcoc.xsink.nsg13_lv_nmos[vds] @n.xdut.xfe.xdcoc.xsink.nsg13_lv_nmos[vdss]
dc ipd 0 1m 2u
let offset = v(outp) - v(outn)
let sink_margin = @n.xdut.xfe.xdcoc.xsink.nsg13_lv_nmos[vds] - @n.xdut.xfe.xdcoc.xsink.nsg13_lv_nmos[vdss]
let ctl_headroom = v(vdd) - v(xdut.ctl)
let node = v(iin)
wrdata light.dat offset sink_margin ctl_headroom node
.endc
.end

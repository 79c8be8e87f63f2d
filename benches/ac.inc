* sweep and tables of the ac benches
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(xdut.xfe.outa) v(xdut.xfe.outr) v(xdut.xfe.amp_p) v(xdut.xfe.amp_n)
ac dec 50 10meg 50g
let zt = abs(v(outp) - v(outn))
wrdata ac.dat zt
let gain = abs(v(xdut.xfe.amp_p) - v(xdut.xfe.amp_n)) / abs(v(xdut.xfe.outa) - v(xdut.xfe.outr))
wrdata postamp.dat gain
.endc

LRX step: 10 uA photocurrent step with 30 ps edge at the front end's outputs, the limiting amplifier as their load
.include benches/lrx_chain.inc

* photodiode current
ipd 0 pd pwl(0 0 0.5n 0 0.53n 10u)

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(xdut.xlrx.outp) v(xdut.xlrx.outn) v(iin)
tran 1p 3n 0 1p
let vout = v(xdut.xlrx.outp) - v(xdut.xlrx.outn)
let vin = v(iin)
wrdata step.dat vout vin
.endc
.end

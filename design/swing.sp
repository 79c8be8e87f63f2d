HAIRO swing: output common mode and single-ended swing under a 100 MHz sine of growing amplitude
.include benches/receiver.inc

* photodiode current, a zero-mean 100 MHz sine whose amplitude grows linearly to 1 mA over 40 periods
bpd 0 ps i = 1m * time / 400n * sin(2 * pi * 100meg * time)
vmeter ps pd dc 0

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) vmeter#branch
tran 20p 400n 0 20p
let stimulus = vmeter#branch
let positive = v(outp)
let negative = v(outn)
wrdata swing.dat stimulus positive negative
.endc
.end

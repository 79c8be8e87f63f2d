HAIRO eye under overload: 5 Gb/s PRBS7 of ipd_pp peak-to-peak, starting at the pattern's mean
.include benches/receiver.inc

* photodiode current
.include design/prbs7_level.inc

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2p 20.4n 0 2p
let vout = v(outp) - v(outn)
wrdata eye.dat vout
.endc
.end

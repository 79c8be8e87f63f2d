LRX eye: 5 Gb/s PRBS7 of ipd_pp peak-to-peak at dp/dn, starting at the pattern's mean
.param ipd_pp=100u
.include benches/lrx_chain.inc

* photodiode current
.include benches/lrx_prbs7.inc

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn)
tran 2p 21n 0 2p
let vout = v(dp) - v(dn)
let cm = (v(dp) + v(dn)) / 2
wrdata eye.dat vout cm
.endc
.end

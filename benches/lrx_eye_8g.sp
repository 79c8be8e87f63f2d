LRX eye at 8 Gb/s: PRBS7 of 100 uA peak-to-peak at dp/dn, starting at the pattern's mean
.include benches/lrx_chain.inc

* photodiode current
.include benches/lrx_prbs7_8g.inc

.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn)
tran 2p 13.2n 0 2p
let vout = v(dp) - v(dn)
let cm = (v(dp) + v(dn)) / 2
wrdata eye.dat vout cm
.endc
.end

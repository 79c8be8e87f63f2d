HAIRO supply: differential and common-mode output against a small signal on vdd, and the transimpedance, no light
.include benches/receiver.inc

* photodiode current, off while vdd is swept
ipd 0 pd dc 0 ac 0

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd)
alter vdd acmag = 1
ac dec 50 10meg 6g
let supply_differential = abs(v(outp) - v(outn)) / abs(v(vdd))
let supply_common = abs(v(outp) + v(outn)) / 2 / abs(v(vdd))
alter vdd acmag = 0
alter ipd acmag = 1
ac dec 50 10meg 6g
let differential = ac1.supply_differential
let common = ac1.supply_common
let zt = abs(v(outp) - v(outn))
wrdata supply.dat differential common zt
.endc
.end

HAIRO supply: differential and common-mode output against a small signal on vdd, no light
.include benches/receiver.inc

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(vdd)
alter vdd acmag = 1
ac dec 50 10meg 6g
let differential = abs(v(outp) - v(outn)) / abs(v(vdd))
let common = abs(v(outp) + v(outn)) / 2 / abs(v(vdd))
wrdata supply.dat differential common
.endc
.end

HAIRO light noise: differential output noise over the mid-band transimpedance, under DC light
.include benches/receiver.inc

* photodiode current
ipd 0 pd dc {ipd_dc} ac 1

* default solver: KLU gives wrong .noise results
.control
set wr_singlescale
set wr_vecnames
noise v(outp, outn) ipd dec 50 10meg 6g
setplot previous
wrdata noise.dat onoise_spectrum
ac dec 20 50meg 200meg
let zt = abs(v(outp) - v(outn))
wrdata zt.dat zt
.endc
.end

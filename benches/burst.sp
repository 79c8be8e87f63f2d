HAIRO burst: a 5 Gb/s PRBS7 burst of 100 uA pp 2 us after pd falls, under DC light
.include cells/hairo_rx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u

* host's pd: high to 0.3 us, then low, 100 ps edges, behind 1 kOhm
vhost host 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rhost host pdown 1k

* photodiode with its dc light and the burst, which sits at its mean until it starts
ipd 0 pd dc {ipd_dc}
cpd pd 0 100f
rpd pd iin 20
.include benches/burst_prbs7.inc

xdut iin outp outn iref pdown vdd 0 hairo_rx
cloadp outp 0 50f
cloadn outn 0 50f

* 2 ns steps through the wake, and the grid's 10 ps breakpoints over the burst
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn)
tran 2n 2.3204u 2.29u 2n
let vout = v(outp) - v(outn)
wrdata eye.dat vout
.endc
.end

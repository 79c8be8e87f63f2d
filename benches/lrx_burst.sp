LRX burst: a 5 Gb/s PRBS7 burst of 100 uA pp at dp/dn 3 us after pd falls, under DC light
.include cells/hairo_rx.sp
.include cells/la.sp
.include cells/hairo_lrx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u

* host's pd: high to 0.3 us, then low, 100 ps edges, behind 1 kOhm
vhost host 0 pwl(0 {vdd} 300n {vdd} 300.1n 0)
rhost host pdown 1k

* photodiode with its dc light and the burst, which sits at its mean until it starts
ipd 0 pd dc {ipd_dc}
cpd pd 0 100f
rpd pd iin 20
.include benches/lrx_burst_prbs7.inc

xdut iin dp dn iref pdown vdd 0 hairo_lrx
cloadp dp 0 50f
cloadn dn 0 50f

* A 1 TOhm shunt on every node lets the operating point with pd high converge at ss_cold, where nodes between
* off devices float and ngspice's transient fallback stops short of the settled state.
.options rshunt=1e12

* 2 ns steps through the wake, and the grid's 10 ps breakpoints over the burst
.options method=gear reltol=1e-4
.control
set wr_singlescale
set wr_vecnames
save v(dp) v(dn)
tran 2n 3.3204u 3.29u 2n
let vout = v(dp) - v(dn)
let cm = (v(dp) + v(dn)) / 2
wrdata eye.dat vout cm
.endc
.end

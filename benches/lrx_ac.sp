LRX ac: the front end loaded by the limiting amplifier, and the amplifier's gain, bandwidth and input capacitance
.include cells/hairo_rx.sp
.include cells/hairo_lrx.sp

vdd vdd 0 {vdd}
iref vdd iref 100u
* pd held low by the host's logic, behind 1 kOhm
vhost host 0 dc 0
rhost host pdown 1k

* photodiode current
ipd 0 pd dc 0 ac 1
cpd pd 0 100f
rpd pd iin 20

* chain as in hairo_lrx, with a source between each front-end output and its wire
* The sources are ammeters in the first sweep and drive the amplifier differentially in the second.
xbias iref iref_fe ib_la pdown vdd 0 lrx_bias
xrx iin front_p front_n iref_fe pdown vdd 0 hairo_rx
vdrivep outp front_p dc 0 ac 0
vdriven outn front_n dc 0 ac 0
xwires outp outn 0 lrx_wires
xla outp outn dp dn tapp tapn ib_la pdown vdd 0 la
cloadp dp 0 50f
cloadn dn 0 50f

.control
set wr_singlescale
set wr_vecnames
save v(outp) v(outn) v(dp) v(dn) vdrivep#branch vdriven#branch v(xrx.xfe.outa) v(xrx.xfe.outr) v(xrx.xfe.amp_p) v(xrx.xfe.amp_n)

* front end
ac dec 50 10meg 50g
let zt = abs(v(outp) - v(outn))
wrdata ac.dat zt
let gain = abs(v(xrx.xfe.amp_p) - v(xrx.xfe.amp_n)) / abs(v(xrx.xfe.outa) - v(xrx.xfe.outr))
wrdata postamp.dat gain

* amplifier, differential drive
alter @ipd[acmag] = 0
alter @vdrivep[acmag] = 0.5
alter @vdriven[acmag] = 0.5
alter @vdriven[acphase] = 180
ac dec 50 10meg 50g
let gain = abs(v(dp) - v(dn)) / abs(v(outp) - v(outn))
wrdata la.dat gain
let re_i_p = -real(vdrivep#branch)
let im_i_p = -imag(vdrivep#branch)
let re_v_p = real(v(outp))
let im_v_p = imag(v(outp))
let re_i_n = -real(vdriven#branch)
let im_i_n = -imag(vdriven#branch)
let re_v_n = real(v(outn))
let im_v_n = imag(v(outn))
wrdata admittance.dat re_i_p im_i_p re_v_p im_v_p re_i_n im_i_n re_v_n im_v_n
.endc
.end

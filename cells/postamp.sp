.subckt postamp inp inn outp outn ib vdd vss

* input pair
xm1 outn inp tailp vss sg13_lv_nmos w=11u l=0.13u ng=4 as=3.74p ad=2.09p ps=13.72u pd=12.52u ; 11 um keeps gate and miller load on outa near 17 fF, two diffusions of two fingers on their own tail
xm2 outp inn tailn vss sg13_lv_nmos w=11u l=0.13u ng=4 as=2.09p ad=2.09p ps=12.52u pd=12.52u ; matches xm1, one diffusion of four fingers between the halves of xm1

* capacitive degeneration
* Each half has its own tail, so the source resistor carries no DC current and costs no tail headroom. The zero
* at 1 / (2 pi rs cs) gives back at high frequency the gain that rs takes at low frequency. A larger cs gives more
* bandwidth but more overshoot of the step at ff_cold.
xrs tailp tailn vss rppd w=2u l=1.28u ; 200 ohm, gain from 2.0 to 1.45 at 100 MHz
xcs1 tailp tailn cap_cmim w=6.45u l=6.45u ; 62 fF, with the tail tracks' 12 fF a zero near 6 GHz
xcs2 tailn tailp cap_cmim w=6.45u l=6.45u ; plates swapped, so each tail carries one bottom plate

* tail mirror
xmb ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 20 uA from ib
xmtp tailp ib vss vss sg13_lv_nmos w=80u l=0.5u ng=20 as=16.2p ad=15.2p ps=92.4u pd=87.6u ; 20 units for 0.4 mA a half, the gm that the degeneration leaves
xmtn tailn ib vss vss sg13_lv_nmos w=80u l=0.5u ng=20 as=16.2p ad=15.2p ps=92.4u pd=87.6u ; matches xmtp
xmr pg ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 20 uA into xmpd

* loads
* The sources carry only 20 uA of each side. A larger share would let the resistors grow, but the wider PMOS
* costs more output pole than it gains.
xmpd pg pg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; pmos reference, 20 uA, in four fingers so that its halves end the interdigitated row
xmp1 outn pg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; 1:1 with xmpd, four fingers to interdigitate with xmp2
xmp2 outp pg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; matches xmp1
xr1 vdd outn vss rppd w=2u l=5.1u ; 700 ohm, output pole with the buffer above 7 GHz at ss_hot, drawn as two parallel 1 um halves
xr2 vdd outp vss rppd w=2u l=5.1u ; matches xr1

.ends postamp

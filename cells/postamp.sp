.subckt postamp inp inn outp outn ib vdd vss

* input pair
xm1 outn inp tail vss sg13_lv_nmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u ; 11 um keeps gate and miller load on outa near 17 fF
xm2 outp inn tail vss sg13_lv_nmos w=11u l=0.13u ng=4 as=2.915p ad=2.09p ps=18.62u pd=12.52u ; matches xm1

* tail mirror
xmb ib ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 20 uA from ib
xmt tail ib vss vss sg13_lv_nmos w=140u l=0.5u ng=35 as=27.2p ad=27.2p ps=157.6u pd=157.6u ; 35 units for 0.7 mA, vdsat 0.135 V at ss_cold
xmr pg ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 20 uA into xmpd

* loads
* The sources carry only 20 uA of each side. A larger share would let the resistors grow, but the wider PMOS
* costs more output pole than it gains.
xmpd pg pg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; pmos reference, 20 uA, in four fingers so that its halves end the interdigitated row
xmp1 outn pg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; 1:1 with xmpd, four fingers to interdigitate with xmp2
xmp2 outp pg vdd vdd sg13_lv_pmos w=5u l=0.13u ng=4 as=1.325p ad=0.95p ps=9.62u pd=6.52u ; matches xmp1
xr1 vdd outn vss rppd w=2u l=6u ; 810 ohm, gain 2.1 and 0.26 V drop at tt, drawn as two parallel 1 um halves
xr2 vdd outp vss rppd w=2u l=6u ; matches xr1

.ends postamp

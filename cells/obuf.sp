.subckt obuf inp inn outp outn ib pd vdd vss

* followers
* Sources are on the inner strips, which keeps junction load off the outputs.
xm1 vdd inp outp vss sg13_lv_nmos w=24u l=0.2u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u ; 24 um balances gm into 50 fF and the output wire against load on the postamp, 0.2 um for 60 mV lower vth at ss_cold
xm2 vdd inn outn vss sg13_lv_nmos w=24u l=0.2u ng=4 as=4.56p ad=6.36p ps=25.52u pd=38.12u ; matches xm1

* sinks
xmb ib ib vss vss sg13_lv_nmos w=1u l=0.4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one 1 um finger, 20 uA from ib
xm3 outp ib vss vss sg13_lv_nmos w=15u l=0.4u ng=15 as=3p ad=3p ps=22u pd=22u ; 15 fingers for 0.3 mA, narrow for low output capacitance
xm4 outn ib vss vss sg13_lv_nmos w=15u l=0.4u ng=15 as=3p ad=3p ps=22u pd=22u ; matches xm3

* power-down
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter for the output pull-ups
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
xoutp outp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; output held at vdd
xoutn outn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xoutp

.ends obuf

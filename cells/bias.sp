.subckt bias iref ib_core ib_dcoc ib_pa ib_buf pd vdd vss

* nmos reference
* The resistor lifts the cascode gate 0.2 V above gn, so every NMOS mirror keeps about 0.2 V on its bottom device
* without a separate bias branch.
xrn iref gn vss rppd w=1u l=7.4u ; 2 kohm, 0.2 V at 100 uA
xmnc0 gn iref n0 vss sg13_lv_nmos w=40u l=1u ng=10 as=13.6p ad=7.6p ps=86.8u pd=43.8u ; ten 4 um units of 10 uA, moderate inversion, drawn as five two-finger units
xmn0 n0 gn vss vss sg13_lv_nmos w=40u l=1u ng=10 as=13.6p ad=7.6p ps=86.8u pd=43.8u ; matches xmnc0

* pmos reference
xmn1 n1 gn vss vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units, 20 uA
xmnc1 cp iref n1 vss sg13_lv_nmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; two units, 20 uA
xrp gp cp vss rppd w=1u l=30u ; 8 kohm, 0.15 V at 20 uA, same role as xrn
* Every pmos is drawn as two units of two fingers, so the legs sit common-centroid with xmp0.
xmpc0 gp cp p0 vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; 16 um keeps vdsat below the 0.15 V across xmp0
xmp0 p0 gp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; matches xmpc0

* sourced legs
xmp1 p1 gp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmp0, 20 uA
xmpc1 ib_core cp p1 vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmpc0
xmp2 p2 gp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmp0, 20 uA
xmpc2 ib_pa cp p2 vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmpc0
xmp3 p3 gp vdd vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmp0, 20 uA
xmpc3 ib_buf cp p3 vdd sg13_lv_pmos w=16u l=0.5u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmpc0

* sunk leg
xmn2 n2 gn vss vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 10 uA
xmnc2 ib_dcoc iref n2 vss sg13_lv_nmos w=4u l=1u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; one unit, 10 uA

* power-down
* pd high sinks the reference, which turns every NMOS mirror off, and lifts the PMOS mirror's gates to vdd. Each
* output is then held at the rail its own block's mirror input sits on when idle.
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter for the pull-ups, edges under 1 ns into their gates
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter, half the pmos width
xsref iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 100 uA to vss under 50 mV at ss_cold
xsgp gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pmos mirror gate to vdd
xscp cp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pmos cascode gate to vdd
xscore ib_core pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; input stage's diode to vss
xspa ib_pa pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; post-amplifier's diode to vss
xsbuf ib_buf pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer's diode to vss
xsdcoc ib_dcoc pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; loop's pmos diode to vdd
* the stacks' middle nodes would float between two off devices
xsp0 p0 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reference stack to vdd
xsp1 p1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; core leg to vdd
xsp2 p2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; post-amplifier leg to vdd
xsp3 p3 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; buffer leg to vdd

.ends bias

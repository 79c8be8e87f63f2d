.subckt lrx_bias iref iref_fe ib_la pd vdd vss

* nmos reference
* The copy into the front end holds within 0.6% at every corner because each
* bottom device sits at its reference's drain voltage and stays saturated. The
* nmos bottoms run in strong inversion under weak-inversion cascodes, so 0.1 V
* across xrn saturates both even at ff_hot, where vgs falls to 0.55 V. The pmos
* reference's leg drains into the diode node itself, not below a resistor, which
* keeps its cascode saturated at ss_cold.
xrn iref gn vss rppd w=1u l=3.7u ; 1 kohm, 0.1 V at 100 uA
xmnc0 gn iref n0 vss sg13_lv_nmos w=80u l=1u ng=10 as=27.2p ad=15.2p ps=166.8u pd=83.8u ; ten units, weak inversion
xmn0 n0 gn vss vss sg13_lv_nmos w=10u l=2u ng=10 as=3.4p ad=1.9p ps=26.8u pd=13.8u ; ten units of 10 uA, strong inversion

* pmos reference
xmn1 n1 gn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units, 20 uA
xmnc1 gp iref n1 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; two units
xmpc0 gp cp p0 vdd sg13_lv_pmos w=32u l=1u ng=4 as=10.88p ad=6.08p ps=66.72u pd=33.52u ; weak inversion
xmp0 p0 gp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; 20 uA unit

* pmos cascode gate
xmn2 n2 gn vss vss sg13_lv_nmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; two units, 20 uA
xmnc2 cp iref n2 vss sg13_lv_nmos w=16u l=1u ng=2 as=5.44p ad=3.04p ps=33.36u pd=16.76u ; two units
xrp cx cp vss rppd w=0.5u l=18.6u ; 10 kohm, 0.2 V at 20 uA
xmpx cx cx vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; copy of xmp0

* front end's reference
xmpfe pfe gp vdd vdd sg13_lv_pmos w=80u l=1u ng=20 as=27.2p ad=15.2p ps=173.6u pd=87.6u ; five units, 100 uA
xmpcfe iref_fe cp pfe vdd sg13_lv_pmos w=160u l=1u ng=20 as=54.4p ad=30.4p ps=333.6u pd=167.6u ; five units

* limiting amplifier's bias
xmpla pla gp vdd vdd sg13_lv_pmos w=16u l=1u ng=4 as=5.44p ad=3.04p ps=34.72u pd=17.52u ; one unit, 20 uA
xmpcla ib_la cp pla vdd sg13_lv_pmos w=32u l=1u ng=4 as=10.88p ad=6.08p ps=66.72u pd=33.52u ; one unit

* power-down
* pd high sinks the reference, which turns every nmos mirror off, lifts the
* pmos gates to vdd and holds both outputs at vss, where their nmos diodes sit
* when idle. Every stack's middle node has a switch of its own.
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
xsref iref pd vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; 100 uA to vss under 50 mV at ss_cold
xsgp gp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; mirror gate to vdd
xscp cp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode gate to vdd
xscx cx pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascode bias diode to vdd
xsfe iref_fe pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; front end's input to vss
xsla ib_la pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; amplifier's diode to vss
xsp0 p0 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reference stack to vdd
xspfe pfe pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; front end's stack to vdd
xspla pla pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; amplifier's stack to vdd
xsn0 n0 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; reference stack to vss
xsn1 n1 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; leg stack to vdd with its drain, so only the narrow bottom holds off vdd
xsn2 n2 pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; as xsn1

.ends lrx_bias

.subckt dcoc senp senn in inr ctl sg ib pd vdd vss

* sense filters
* each filter is drawn as two halves, interleaved with the other's
xfiltp1 senp senp_mid vss rhigh w=0.5u l=18u ; 110 kohm with xfiltp2, light load on the buffer outputs
xfiltp2 senp_mid senp_lp vss rhigh w=0.5u l=18u ; second half of xfiltp1
xfiltn1 senn senn_mid vss rhigh w=0.5u l=18u ; matches xfiltp1
xfiltn2 senn_mid senn_lp vss rhigh w=0.5u l=18u ; matches xfiltp2
xholdp senp_lp vss cap_cmim w=9.3u l=9.3u ; 7 MHz pole with the pair gate at tt, 7x the crossover at ff_cold
xholdn senn_lp vss cap_cmim w=9.3u l=9.3u ; matches xholdp

* bias mirror
xdiode ib ib vdd vdd sg13_lv_pmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u ; 1 uA a finger
xtail tail ib vdd vdd sg13_lv_pmos w=2u l=2u ng=2 as=0.68p ad=0.38p ps=5.36u pd=2.76u ; 2 uA tail
xsource ctl ib vdd vdd sg13_lv_pmos w=4u l=2u ng=4 as=1.06p ad=0.76p ps=8.12u pd=5.52u ; 4 uA output stage
xleg gate ib vdd vdd sg13_lv_pmos w=7u l=2u ng=7 as=1.48p ad=1.48p ps=10.96u pd=10.96u ; 7 uA, a tenth of the sink

* input pair
* the pair sits in its own well tied to tail, which buys about 50 mV of
* common-mode range at 1.08 V
xinn mirror senn_lp tail tail sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 8 um2 for a 1.5 mV offset sigma
xinp first senp_lp tail tail sg13_lv_pmos w=4u l=2u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xinn

* mirror load
xmirror mirror mirror vss vss sg13_lv_nmos w=2u l=6u ng=2 as=0.38p ad=0.38p ps=2.76u pd=2.76u ; strong inversion keeps its offset share small, two fingers for ABBA with xload
xload first mirror vss vss sg13_lv_nmos w=2u l=6u ng=2 as=0.38p ad=0.68p ps=2.76u pd=5.36u ; matches xmirror, its fingers outside

* output stage
xdriver ctl first vss vss sg13_lv_nmos w=8u l=6u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; load current density at 4 uA, no systematic offset

* compensation
xnull first zero vss rppd w=0.5u l=58u ; 30 kohm, zero in the left half plane
xmiller zero ctl cap_cmim w=38.4u l=38.4u ; 2.2 pF sets the 0.37 MHz crossover at tt, for a wake within 2 us

* main sink
* the cap on sg shunts the output stage noise above 10 MHz, which would
* otherwise dominate the sink noise at in
xquiet sg vss cap_cmim w=26u l=26u ; 1 pF costs about 4 degrees of margin
xsink in sg sink_source vss sg13_lv_nmos w=10u l=0.5u ng=4 as=3.4p ad=1.9p ps=22.72u pd=11.52u ; 260 uA at 0.25 V drain, ss_cold, in two halves interleaved with xreplica
xdegen sink_source vss vss rppd w=2u l=3u ; 420 ohm, gm within 2.5x over the range

* replica sink
xreplica inr gate replica_source vss sg13_lv_nmos w=10u l=0.5u ng=4 as=3.4p ad=1.9p ps=22.72u pd=11.52u ; matches xsink
xredegen replica_source vss vss rppd w=2u l=3u ; matches xdegen
xrediode gate gate diode_source vss sg13_lv_nmos w=1.2u l=0.5u ng=1 as=0.408p ad=0.408p ps=3.08u pd=3.08u ; 70 uA in the replica from 7 uA, 1.2 um to match the replica's narrow fingers
xrediodeg diode_source vss vss rppd w=2u l=32u ; ten times xdegen

* power-down
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter for the tail pull-up
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
xotail tail pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pair and its well at vdd
xofirst first pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; driver off
xoctl ctl pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; sink off, control line held
xogate gate pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; replica off

.ends dcoc

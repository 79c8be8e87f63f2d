.subckt la_offset senp senn ctl corr injp injn ib pd vdd vss

* sense filters
xsensep1 senp senp_mid vss rhigh w=0.5u l=4u ; 12 kohm keeps the far resistor's capacitance off dp
xsensep2 senp_mid senp_lp vss rhigh w=0.5u l=30u ; 90 kohm
xsensen1 senn senn_mid vss rhigh w=0.5u l=4u ; matches xsensep1
xsensen2 senn_mid senn_lp vss rhigh w=0.5u l=30u ; matches xsensep2
xfilterp senp_lp vss cap_cmim w=16u l=16u ; 0.38 pF, 3.5 MHz with the pair's gate
xfiltern senn_lp vss cap_cmim w=16u l=16u ; matches xfilterp

* bias
xdiode ib ib vdd vdd sg13_lv_pmos w=10u l=2u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u ; 1 uA a unit
xpnb nb ib vdd vdd sg13_lv_pmos w=5u l=2u ng=5 as=1.2p ad=1.0p ps=9.2u pd=7.6u ; five units
xnb nb nb vss vss sg13_lv_nmos w=5u l=2u ng=5 as=1.2p ad=1.0p ps=9.2u pd=7.6u ; 1 uA a unit
xpno no ib vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xno no no vss vss sg13_lv_nmos w=10u l=4u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u ; 0.1 uA a unit
xotail otail no vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xntb tb no vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xtb tb tb vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one fold unit
xncb cb no vss vss sg13_lv_nmos w=1u l=4u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one unit
xcdiode cb cb vdd vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; 0.1 V across the tops under the cascodes

* input pair
* Folded, so the pair keeps its drains near vdd while dp/dn sit as close as
* 0.1 V under vdd.
xsensea fa senp_lp otail vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; weak inversion, 1.5 uS
xsenseb fb senn_lp otail vss sg13_lv_nmos w=4u l=4u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xsensea

* folded branches
* Each fold passes one eighth of its current to the output and the rest to
* vss, which divides the transconductance without a small current in the
* pair or the fold.
xtopa fa tb vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; one fold unit, 0.1 uA
xtopb fb tb vdd vdd sg13_lv_pmos w=2u l=16u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xtopa
xcasa ma cb fa vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one eighth
xdumpa vss cb fa vdd sg13_lv_pmos w=7u l=2u ng=7 as=1.6p ad=1.4p ps=12.2u pd=10.3u ; seven eighths
xcasb ota cb fb vdd sg13_lv_pmos w=1u l=2u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one eighth
xdumpb vss cb fb vdd sg13_lv_pmos w=7u l=2u ng=7 as=1.6p ad=1.4p ps=12.2u pd=10.3u ; seven eighths
* the mirror is cascoded, because its output sits near vh and its diode near vss
xmirca ma ma ya vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gates, mirror poles near 1 MHz
xmira ya ya vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; small gates, mirror poles near 1 MHz
xmircb ota ma yb vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmirca
xmirb yb ya vss vss sg13_lv_nmos w=0.5u l=4u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xmira

* hold
* The capacitor sits between ctl and vh, the injector's two gates, so the pair
* sees exactly its voltage. With pd high both plates float behind matching
* switches and the ota output is parked on vhb. The two plates then see the
* same leakage, so an operating point taken with pd high starts balanced.
xhold ctl vh cap_cmim w=57.7u l=57.7u ; 5 pF
xhn ctl pdb ota vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold switch
xhp ctl pd ota vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; hold switch
xhrn vh pdb vhb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xhn
xhrp vh pd vhb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; matches xhp
xkn ota pd vhb vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks the ota output on vhb while off
xkp ota pdb vhb vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; parks the ota output on vhb while off

* injector reference
* The ota's current into the capacitor moves vh by this stack's impedance, which
* the injector reads against ctl as positive feedback around the probe's break,
* so the stack runs at the injector's full 20 uA to keep that loop under a tenth.
xpref vhb ib vdd vdd sg13_lv_pmos w=20u l=2u ng=20 as=6.8p ad=3.8p ps=53.6u pd=23.8u ; twenty units
xrdiode vhb vhb rsrc vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; copy of an injector device
xrtail rsrc rsrc vss vss sg13_lv_nmos w=40u l=1u ng=8 as=13.6p ad=7.6p ps=85.44u pd=33.44u ; weak inversion, 0.3 V for the tail and the degeneration

* injector
xinja injp corr isrca vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; pulls s1p down as corr rises
xinjb injn vh isrcb vss sg13_lv_nmos w=4u l=0.5u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xinja
xdega isrca itail vss rppd w=0.5u l=9u ; 5 kohm
xdegb isrcb itail vss rppd w=0.5u l=9u ; matches xdega
xitail itail nb vss vss sg13_lv_nmos w=40u l=2u ng=20 as=7.6p ad=6.8p ps=47.6u pd=40.8u ; 40 uA

* power-down
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
xoib ib pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; pmos diode to vdd
xonb nb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nmos diode to vss
xono no pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; nmos diode to vss
xotb tb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; fold sources off
xocb cb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; cascodes off

.ends la_offset

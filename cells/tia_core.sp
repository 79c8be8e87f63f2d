.subckt tia_stage in out vb2 vb3 vb4 pd cg pg vdd vss

* common-gate input and load
xm1 out y in vss sg13_lv_nmos w=20u l=0.13u ng=10 as=4.4p ad=3.8p ps=28.4u pd=23.8u ; vgs under 0.7 V at ss_cold, small drain cap
xro vdd out vss rppd w=4u l=6.82u ; 460 ohm sets zt, 0.17 V drop

* level shifter
xm2 x vb2 in vss sg13_lv_nmos w=8u l=0.13u ng=4 as=2.12p ad=1.52p ps=14.12u pd=9.52u ; m1 fingers, 4/14 of the tail
xrx vdd x vss rppd w=1u l=9.4u ; 2.5 kohm, 0.34 V drop at 135 uA

* booster
xcc g3 x cap_cmim w=10u l=10u ; 150 fF passes 0.95 of the x swing
xrb g3 vb3 vss rhigh w=0.5u l=33.2u b=9 ; 1 Mohm, coupling corner near 1 MHz
xm3 y g3 vss vss sg13_lv_nmos w=10u l=0.13u ng=10 as=2.2p ad=1.9p ps=16.4u pd=13.8u ; ten vb3 diode fingers, even for the common-centroid halves
xhy ytop pd vdd vdd sg13_lv_pmos w=80u l=0.13u ng=16 as=16.7p ad=15.2p ps=96.68u pd=86.08u ; header, cuts r_y when off, 16 to 33 ohm on
xry ytop y vss rppd w=2u l=4.2u ; 578 ohm, 602 with the header at tt, one tenth of the vb2 replica resistor

* sink
xm4 in vb4 s4 vss sg13_lv_nmos w=60u l=0.13u ng=24 as=12.15p ad=11.4p ps=74.72u pd=69.12u ; 24 ib diode fingers, 445 uA
xr4 s4 vss vss rppd w=4u l=3.905u ; 271 ohm, 0.12 V degeneration

* power-down
xoy y pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds m1's gate at vss
xclamp in cg vss vss sg13_lv_nmos w=12u l=0.13u ng=4 as=2.64p ad=2.28p ps=16.32u pd=13.68u ; 1 mA of light when off under 0.3 V at ss_hot
* Waking under light beyond the loop's range, the input would charge above vdd once the clamp lets go. The detector
* conducts as in nears pg plus a threshold, just under vdd, and holds the clamp's gate up against xcdn.
xdet in pg cg vdd sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight xp1 fingers, off by 0.4 V or more in operation, in on the inner strips

.ends tia_stage

.subckt tia_core in inr outa outr ib pd vdd vss

xmain in outa vb2 vb3 ib pd cg pg vdd vss tia_stage
xdummy inr outr vb2 vb3 ib pd cg pg vdd vss tia_stage

* photodiode copy
xcpd inr vss cap_cmim w=8.165u l=8.165u ; 100 fF

* ib diode and transfer leg
xmb ib ib sb vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; one m4 finger at 20 uA
xrmb sb vss vss rppd w=1u l=5.27u b=3 ; 24 times the m4 degeneration, folded in four stripes
xmt pg ib st vss sg13_lv_nmos w=2.5u l=0.13u ng=1 as=0.85p ad=0.85p ps=5.68u pd=5.68u ; ib diode copy, 20 uA
xrmt st vss vss rppd w=1u l=5.27u b=3 ; ib diode copy
xp1 pg pg vdd vdd sg13_lv_pmos w=8u l=0.5u ng=8 as=1.82p ad=1.52p ps=13.64u pd=11.04u ; eight unit fingers at 20 uA
xp2 vb3 pg vdd vdd sg13_lv_pmos w=5u l=0.5u ng=5 as=1.1p ad=1.1p ps=8.2u pd=8.2u ; five unit fingers, 12.5 uA

* booster bias
xd3 vb3 vb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one m3 finger

* vb2 replica
* The replica device copies one m3 finger at the same drain voltage, so vb2 tracks y without a second current source.
xmr vb2 vb3 vss vss sg13_lv_nmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; one m3 finger
xhr rtop pd vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u ; header, a tenth of xhy
xrr rtop vb2 vss rppd w=1u l=4.615u b=3 ; ten times xry, same drop as y with its header
xcvb vb2 vss cap_cmim w=18.26u l=18.26u ; 500 fF ac ground above 50 MHz

* power-down
xovb2 vb2 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; holds m2's gate at vss
xovb3 vb3 pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; booster bias at vss

* clamp gate: on at once when pd rises; when pd falls it is released only once the sinks' bias ib has come up, so
* the light always has a path
xcinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xcinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
xcup cg pdb vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; charges cg in 1 ns
xcdn cg ib vss vss sg13_lv_nmos w=0.5u l=8u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; discharges cg once ib is up, holds it at vss while on, 8 um long so that xdet wins below vdd

.ends tia_core

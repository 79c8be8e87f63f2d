# input stage with a pmos source beside r_o, carrying about 70% of the current of m1
s/^xro vdd out vss rppd .*/xro vdd out vss rppd w=1u l=6.35u ; 1.7 kohm, 0.19 V drop at tt against 0.175 V as built/
/^xro vdd out /a xpo out pg vdd vdd sg13_lv_pmos w=128u l=0.5u ng=32 as=25.52p ad=24.32p ps=148.76u pd=140.16u ; 4 um fingers against the 1 um of xp1, 270 uA at tt

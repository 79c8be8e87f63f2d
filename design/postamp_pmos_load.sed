# post-amplifier whose pmos sources carry about four fifths of each side's current
s/^xmp1 outn pg vdd vdd sg13_lv_pmos .*/xmp1 outn pg vdd vdd sg13_lv_pmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u ; 14 times xmpd, 270 uA at tt/
s/^xmp2 outp pg vdd vdd sg13_lv_pmos .*/xmp2 outp pg vdd vdd sg13_lv_pmos w=70u l=0.13u ng=28 as=14.05p ad=13.3p ps=86.24u pd=80.64u ; matches xmp1/
s/^xr1 vdd outn vss rppd .*/xr1 vdd outn vss rppd w=1u l=14.1u ; 3.7 kohm, 0.28 V drop at tt against 0.26 V as built/
s/^xr2 vdd outp vss rppd .*/xr2 vdd outp vss rppd w=1u l=14.1u ; matches xr1/

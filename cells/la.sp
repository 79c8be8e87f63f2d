* limiting amplifier: pmos level shifters, eight gain stages in active-feedback pairs, an output stage
* 32 dB over four to five stages at 4 GHz asks about 22 GHz of gain-bandwidth of each, and a resistively
* loaded nmos pair here gives 10 to 12 GHz at ss_hot (doc/runs/mos_sweep.txt: fT 23 to 32 GHz at gm/Id 10
* to 8, half of it lost to the next gate and its miller capacitance). Each stage therefore cancels the
* next gate's miller capacitance with cross-coupled capacitors, and each pair of stages is closed by a small
* feedback pair into complex poles, so that eight stages of modest gain reach the bandwidth.

.subckt la_follower inp inn outp outn pf vdd vss
* Each follower sits in its own n-well tied to its source, so it has no body effect and its bulk
* capacitance is bootstrapped.
xm1 vss inp outp outp sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u ; lifts 0.28 to 0.60 V by about 0.6 V, gate load about 10 fF
xm2 vss inn outn outn sg13_lv_pmos w=12u l=0.13u ng=6 as=2.88p ad=2.28p ps=18.9u pd=14.3u ; matches xm1
xs1 outp pf vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; eight units, 160 uA
xs2 outn pf vdd vdd sg13_lv_pmos w=16u l=0.2u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; matches xs1
.ends la_follower

.subckt la_stage inp inn outp outn nb pb vdd vss
* pair
xm1 outn inp tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; 30 uA/um, gm/Id near 8 where fT is 30 GHz
xm2 outp inn tail vss sg13_lv_nmos w=4u l=0.13u ng=2 as=1.36p ad=0.76p ps=9.36u pd=4.76u ; matches xm1
xtail tail nb vss vss sg13_lv_nmos w=96u l=0.5u ng=12 as=20.6p ad=18.2p ps=117u pd=101u ; twelve units, 240 uA

* loads
* The pmos sources carry two thirds of each side's current, so the resistors can be three times larger for
* the same drop.
xr1 vdd outn vss rppd w=0.5u l=8.57u ; 4.5 kohm
xr2 vdd outp vss rppd w=0.5u l=8.57u ; matches xr1
xb1 outn pb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u ; four units, 80 uA
xb2 outp pb vdd vdd sg13_lv_pmos w=3.2u l=0.13u ng=4 as=0.848p ad=0.608p ps=6.92u pd=4.72u ; matches xb1

* negative miller capacitance
xc1 inp outp cap_cmim w=1.83u l=1.83u ; 5 fF, about the next gate's miller share
xc2 inn outn cap_cmim w=1.83u l=1.83u ; matches xc1
.ends la_stage

.subckt la_feedback senp senn outp outn nb pb vdd vss
* The pair pulls the earlier stage's output down as the later one rises, and its own sources return its
* standing current, so the earlier stage keeps its level.
xm1 outp senp tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; loop gain near 1 at 10 uA a side
xm2 outn senn tail vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; matches xm1
xtail tail nb vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; one unit, 20 uA
xb1 outp pb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; half a unit, 10 uA
xb2 outn pb vdd vdd sg13_lv_pmos w=0.4u l=0.13u ng=1 as=0.136p ad=0.136p ps=1.48u pd=1.48u ; matches xb1
.ends la_feedback

.subckt la_output inp inn outp outn nb vdd vss
xm1 outn inp tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; 0.3 mA a side
xm2 outp inn tail vss sg13_lv_nmos w=16u l=0.13u ng=8 as=3.64p ad=3.04p ps=23.6u pd=19u ; matches xm1
xtail tail nb vss vss sg13_lv_nmos w=240u l=0.5u ng=30 as=48p ad=45.6p ps=268u pd=251u ; 30 units, 0.6 mA
xr1 vdd outn vss rppd w=1u l=1.22u ; 380 ohm, 0.46 V pp differential when limited, pole near 7 GHz with 50 fF
xr2 vdd outp vss rppd w=1u l=1.22u ; matches xr1
.ends la_output

.subckt la_open inp inn outp outn tapp tapn ctl corr ib pd vdd vss

* level shifters
xfollow inp inn fp fn pf vdd vss la_follower

* gain stages
* s1p rises with v(inp, inn), and every stage is non-inverting.
x1 fp fn s1p s1n ib pb vdd vss la_stage
x2 s1p s1n tapp tapn ib pb vdd vss la_stage
xfb2 tapp tapn s1p s1n ib pb vdd vss la_feedback
x3 tapp tapn s3p s3n ib pb vdd vss la_stage
x4 s3p s3n s4p s4n ib pb vdd vss la_stage
xfb4 s4p s4n s3p s3n ib pb vdd vss la_feedback
x5 s4p s4n s5p s5n ib pb vdd vss la_stage
x6 s5p s5n s6p s6n ib pb vdd vss la_stage
xfb6 s6p s6n s5p s5n ib pb vdd vss la_feedback
x7 s6p s6n s7p s7n ib pb vdd vss la_stage
x8 s7p s7n s8p s8n ib pb vdd vss la_stage
xfb8 s8p s8n s7p s7n ib pb vdd vss la_feedback

* output stage
xout s8p s8n outp outn ib vdd vss la_output

* offset loop
* The injector sinks 20 uA from each of s1p and s1n at balance, which these sources return.
xoffset outp outn ctl corr s1p s1n ib_offset pd vdd vss la_offset
xcomp1 s1p pb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; one unit, 20 uA
xcomp2 s1n pb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; matches xcomp1

* tail reference
* The unit's drain is held where the tails' drains sit by a scaled pair device whose gate sits at the
* stages' output level, so the tails keep their ratio to ib with 0.1 to 0.45 V across them. The level comes
* from a divider, because a copy sunk by a mirror of ib latches the reference off.
xmref rx ib vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; unit, 20 uA
xmrep ib level rx vss sg13_lv_nmos w=0.67u l=0.13u ng=1 as=0.228p ad=0.228p ps=2.02u pd=2.02u ; pair device at a sixth of its width
xrtop vdd level vss rppd w=0.5u l=17.23u ; 9 kohm, 0.18 V under vdd at tt
xrbottom level ldiv vss rppd w=0.5u l=98u ; 51 kohm

* pmos references
xmnb pb ib vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; unit, 20 uA
xmpb pb pb vdd vdd sg13_lv_pmos w=0.8u l=0.13u ng=1 as=0.272p ad=0.272p ps=2.28u pd=2.28u ; source unit
xmnf pf ib vss vss sg13_lv_nmos w=8u l=0.5u ng=1 as=2.72p ad=2.72p ps=16.7u pd=16.7u ; unit, 20 uA
xmpf pf pf vdd vdd sg13_lv_pmos w=2u l=0.2u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; follower source unit
xmoff ib_offset ib vss vss sg13_lv_nmos w=4u l=0.5u ng=1 as=1.36p ad=1.36p ps=8.68u pd=8.68u ; half a unit, 10 uA for the offset loop

* power-down
xinvp pdb pd vdd vdd sg13_lv_pmos w=1u l=0.13u ng=1 as=0.34p ad=0.34p ps=2.68u pd=2.68u ; inverter
xinvn pdb pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; inverter
xsib ib pd vss vss sg13_lv_nmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; every tail's gate to vss
xsdiv ldiv pdb vss vss sg13_lv_nmos w=2u l=0.13u ng=1 as=0.68p ad=0.68p ps=4.68u pd=4.68u ; opens the divider, 20 uA of the off current otherwise
xspb pb pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; load sources' gates to vdd
xspf pf pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; follower sources' gates to vdd
* the followers' outputs would float between two off devices
xsfp fp pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; to vdd
xsfn fn pdb vdd vdd sg13_lv_pmos w=0.5u l=0.13u ng=1 as=0.17p ad=0.17p ps=1.68u pd=1.68u ; to vdd

.ends la_open

.subckt la inp inn outp outn tapp tapn ib pd vdd vss
xopen inp inn outp outn tapp tapn ctl ctl ib pd vdd vss la_open
.ends la

* Regenerative latch with SR hold

.subckt latch inp inn strobe dout vdd vss

* clocked tail, two fingers of 6u
xtail tail strobe vss vss sg13_lv_nmos w=12u l=0.13u ng=2 ad=2.28p as=4.08p pd=12.76u ps=25.36u

* input pair, 6 um2 a device, four fingers of 6u
* It sets most of the latch offset (3.2 mV sigma alone at tt), and its long channel costs little speed
* because the stage-2 signal at the strobe is tens of millivolts.
xinp nodep inp tail vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u
xinn noden inn tail vss sg13_lv_nmos w=24u l=0.25u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u

* cross-coupled pairs, 2 um2 a device, two fingers of 4u
xcrossnp outn outp nodep vss sg13_lv_nmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrossnn outp outn noden vss sg13_lv_nmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrosspp outn outp vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrosspn outp outn vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* reset to vdd while strobe is low, sized for the larger pairs
xresetoutp outp strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetoutn outn strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetnodep nodep strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetnoden noden strobe vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output inverters
* Equal, state-independent loads on both latch outputs, so the SR state cannot skew the decision.
xsenseppa set outn vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsensepna set outn vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsensenpa reset outp vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xsensenna reset outp vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* SR hold from two NOR gates
* set rises when inp is above inn; set and reset both stay low while the latch resets, so q holds.
xsetpa setmid set vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetpb qb q setmid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xsetna qb set vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xsetnb qb q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xresetpa resetmid reset vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetpb q qb resetmid vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetna q reset vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xresetnb q qb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output buffer for the line to the control
xbufap qn q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xbufan qn q vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xbufbp dout qn vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xbufbn dout qn vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends latch

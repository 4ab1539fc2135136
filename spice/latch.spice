* Regenerative latch with SR hold

.subckt latch inp inn strobe dout vdd vss

* local strobe buffer
xclockap strobe_b strobe vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xclockan strobe_b strobe vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xclockbp clock strobe_b vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xclockbn clock strobe_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* clocked tail, two fingers of 8u
xtail tail clock vss vss sg13_lv_nmos w=16u l=0.13u ng=2 ad=3.04p as=5.44p pd=16.76u ps=33.36u

* input pair, 12 um2 a device, eight fingers of 6u
* At ff_hot the input common mode is near 0.87 V, so the pair is in strong inversion and its offset
* follows its width more than its length (4.2 mV sigma alone at 24u, 3.1 mV at 48u).
xinp nodep inp tail vss sg13_lv_nmos w=48u l=0.25u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u
xinn noden inn tail vss sg13_lv_nmos w=48u l=0.25u ng=8 ad=9.12p as=10.92p pd=51.04u ps=63.64u

* cross-coupled pairs, 2 um2 a device, two fingers of 4u
xcrossnp outn outp nodep vss sg13_lv_nmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrossnn outp outn noden vss sg13_lv_nmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrosspp outn outp vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u
xcrosspn outp outn vdd vdd sg13_lv_pmos w=8u l=0.25u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u

* reset to vdd while the strobe is low, sized for the larger pairs
xresetoutp outp clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetoutn outn clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetnodep nodep clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xresetnoden noden clock vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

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

* Tap multiplexer

.subckt tap_mux tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ vr1p vr2p vr1n vr2n vdd vss

* Select buffers
* gate_p drives the PMOS gates of code c and gate_n the NMOS gates. The second
* inverter is twice the first because it drives the NMOS side a stage later.
xinv_p0n gate_p0 sel0 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p0p gate_p0 sel0 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n0n gate_n0 gate_p0 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n0p gate_n0 gate_p0 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p1n gate_p1 sel1 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p1p gate_p1 sel1 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n1n gate_n1 gate_p1 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n1p gate_n1 gate_p1 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p2n gate_p2 sel2 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p2p gate_p2 sel2 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n2n gate_n2 gate_p2 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n2p gate_n2 gate_p2 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p3n gate_p3 sel3 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p3p gate_p3 sel3 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n3n gate_n3 gate_p3 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n3p gate_n3 gate_p3 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p4n gate_p4 sel4 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p4p gate_p4 sel4 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n4n gate_n4 gate_p4 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n4p gate_n4 gate_p4 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p5n gate_p5 sel5 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p5p gate_p5 sel5 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n5n gate_n5 gate_p5 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n5p gate_n5 gate_p5 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p6n gate_p6 sel6 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p6p gate_p6 sel6 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n6n gate_n6 gate_p6 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n6p gate_n6 gate_p6 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

xinv_p7n gate_p7 sel7 vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xinv_p7p gate_p7 sel7 vdd vdd sg13_lv_pmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n7n gate_n7 gate_p7 vss vss sg13_lv_nmos w=8u l=0.13u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinv_n7p gate_n7 gate_p7 vdd vdd sg13_lv_pmos w=16u l=0.13u ng=4 as=4.24p ad=3.04p ps=26.12u pd=17.52u

* Transmission gates
* Each gate is sized for the tap that it passes, so that with the string every bus settles from
* the arrays' charge with a time constant near 1 ns at ss_cold (vrsettle). The end
* taps and their neighbours are wide for the slew of a seven-segment step.
* A bus that falls onto a low tap is pulled by the PMOS while it is high, and one that rises onto
* a high tap by the NMOS while it is low, so the PMOS of taps 1 and 2 and the NMOS of taps 4 to 6
* are as wide as those of their neighbours, although each is nearly off once its bus has arrived.
* The PMOS wells of taps 1 to 8 are tied to their own tap to remove body effect
* where the NMOS is weakest. A well junction forward-biases by at most 0.44 V
* (vr2p at 0.85 V against tap 1), which passes negligible current.
* The bus is on the inner shared diffusion to keep its junction load low.

* Tap 0, NMOS carries the low taps
xtg_vr1p_0n vr1p gate_n0 tap0 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1p_0p vr1p gate_p0 tap0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr2n_7n vr2n gate_n7 tap0 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_7p vr2n gate_p7 tap0 vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* Tap 1
xtg_vr1p_1n vr1p gate_n1 tap1 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xtg_vr1p_1p vr1p gate_p1 tap1 tap1 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_0n vr2p gate_n0 tap1 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xtg_vr2p_0p vr2p gate_p0 tap1 tap1 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_7n vr1n gate_n7 tap1 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xtg_vr1n_7p vr1n gate_p7 tap1 tap1 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_6n vr2n gate_n6 tap1 vss sg13_lv_nmos w=48u l=0.13u ng=12 as=10.32p ad=9.12p ps=61.16u pd=52.56u
xtg_vr2n_6p vr2n gate_p6 tap1 tap1 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* Tap 2
xtg_vr1p_2n vr1p gate_n2 tap2 vss sg13_lv_nmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
xtg_vr1p_2p vr1p gate_p2 tap2 tap2 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_1n vr2p gate_n1 tap2 vss sg13_lv_nmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
xtg_vr2p_1p vr2p gate_p1 tap2 tap2 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_6n vr1n gate_n6 tap2 vss sg13_lv_nmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
xtg_vr1n_6p vr1n gate_p6 tap2 tap2 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_5n vr2n gate_n5 tap2 vss sg13_lv_nmos w=72u l=0.13u ng=18 as=14.88p ad=13.68p ps=87.44u pd=78.84u
xtg_vr2n_5p vr2n gate_p5 tap2 tap2 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* Tap 3, NMOS and PMOS both near threshold at ss_cold, so both are wide
xtg_vr1p_3n vr1p gate_n3 tap3 vss sg13_lv_nmos w=96u l=0.13u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u
xtg_vr1p_3p vr1p gate_p3 tap3 tap3 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xtg_vr2p_2n vr2p gate_n2 tap3 vss sg13_lv_nmos w=96u l=0.13u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u
xtg_vr2p_2p vr2p gate_p2 tap3 tap3 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xtg_vr1n_5n vr1n gate_n5 tap3 vss sg13_lv_nmos w=96u l=0.13u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u
xtg_vr1n_5p vr1n gate_p5 tap3 tap3 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xtg_vr2n_4n vr2n gate_n4 tap3 vss sg13_lv_nmos w=96u l=0.13u ng=20 as=19.68p ad=18.24p ps=113.8u pd=103.6u
xtg_vr2n_4p vr2n gate_p4 tap3 tap3 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* Tap 4, PMOS carries the mid tap, NMOS pulls a rising bus
xtg_vr1p_4n vr1p gate_n4 tap4 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1p_4p vr1p gate_p4 tap4 tap4 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xtg_vr2p_3n vr2p gate_n3 tap4 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_3p vr2p gate_p3 tap4 tap4 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xtg_vr1n_4n vr1n gate_n4 tap4 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_4p vr1n gate_p4 tap4 tap4 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u
xtg_vr2n_3n vr2n gate_n3 tap4 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_3p vr2n gate_p3 tap4 tap4 sg13_lv_pmos w=64u l=0.13u ng=16 as=13.36p ad=12.16p ps=78.68u pd=70.08u

* Tap 5, PMOS carries the upper taps
xtg_vr1p_5n vr1p gate_n5 tap5 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1p_5p vr1p gate_p5 tap5 tap5 sg13_lv_pmos w=36u l=0.13u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u
xtg_vr2p_4n vr2p gate_n4 tap5 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_4p vr2p gate_p4 tap5 tap5 sg13_lv_pmos w=36u l=0.13u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u
xtg_vr1n_3n vr1n gate_n3 tap5 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_3p vr1n gate_p3 tap5 tap5 sg13_lv_pmos w=36u l=0.13u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u
xtg_vr2n_2n vr2n gate_n2 tap5 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_2p vr2n gate_p2 tap5 tap5 sg13_lv_pmos w=36u l=0.13u ng=8 as=8.19p ad=6.84p ps=48.64u pd=39.04u

* Tap 6
xtg_vr1p_6n vr1p gate_n6 tap6 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1p_6p vr1p gate_p6 tap6 tap6 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_5n vr2p gate_n5 tap6 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_5p vr2p gate_p5 tap6 tap6 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_2n vr1n gate_n2 tap6 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_2p vr1n gate_p2 tap6 tap6 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_1n vr2n gate_n1 tap6 vss sg13_lv_nmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_1p vr2n gate_p1 tap6 tap6 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* Tap 7
xtg_vr1p_7n vr1p gate_n7 tap7 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr1p_7p vr1p gate_p7 tap7 tap7 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2p_6n vr2p gate_n6 tap7 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr2p_6p vr2p gate_p6 tap7 tap7 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_1n vr1n gate_n1 tap7 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr1n_1p vr1n gate_p1 tap7 tap7 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr2n_0n vr2n gate_n0 tap7 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr2n_0p vr2n gate_p0 tap7 tap7 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

* Tap 8
xtg_vr2p_7n vr2p gate_n7 tap8 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr2p_7p vr2p gate_p7 tap8 tap8 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u
xtg_vr1n_0n vr1n gate_n0 tap8 vss sg13_lv_nmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xtg_vr1n_0p vr1n gate_p0 tap8 tap8 sg13_lv_pmos w=32u l=0.13u ng=8 as=7.28p ad=6.08p ps=43.64u pd=35.04u

.ends tap_mux

* Comparator slice with its capacitor arrays

.include cap_array.spice
.include preamp.spice
.include latch.spice

.subckt comparator_slice vinp vinn tapp tapn vr1p vr2p vr1n vr2n sample sample_b coarse coarse_b
+ fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe preset2 preset1 preset0 vbn vbp dout vdd vss

* preset complements for the static reference selects
xpresetinv2p preset2_b preset2 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpresetinv2n preset2_b preset2 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpresetinv1p preset1_b preset1 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpresetinv1n preset1_b preset1 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpresetinv0p preset0_b preset0 vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xpresetinv0n preset0_b preset0 vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* input arrays
xarrayp topp vinp tapp vr1p vr2p sample sample_b coarse coarse_b fine fine_b
+ preset2 preset2_b preset1 preset1_b preset0 preset0_b vdd vss cap_array
xarrayn topn vinn tapn vr1n vr2n sample sample_b coarse coarse_b fine fine_b
+ preset2 preset2_b preset1 preset1_b preset0 preset0_b vdd vss cap_array

* top-plate wiring, estimated
ctopp topp vss 3f
ctopn topn vss 3f

* first stage, crossed so that a positive input difference raises first1p
* A pair of 8u x 0.15u keeps the gate near 20 fF, so the attenuation stays near 0.7.
* Three times the current of stage 2 keeps the output pole fast with the coupling capacitors as load,
* so that the input taken at the az2 edge lags by about 0.7 ns, not 1.4 ns.
xstage1 topn topp first1p first1n az1 az1_b equalise equalise_b vbn vbp vdd vss preamp wpair=8u lpair=0.15u size=3

* coupling, 25 fF, about three times the second stage input
xcouplep second2p first1p cap_cmim w=4.08u l=4.08u
xcouplen second2n first1n cap_cmim w=4.08u l=4.08u

* second stage, small input for the coupling divider
* Its feedback switches are wide and short, so its autozero loop follows stage 1 between the az1 and az2
* edges and keeps 60 degrees of margin at ss_cold with the 25 fF coupling.
xstage2 second2p second2n out2p out2n az2 az2_b equalise equalise_b vbn vbp vdd vss preamp wpair=4u lpair=0.15u wswitch=1u lswitch=0.13u

* latch
xlatch out2p out2n strobe dout vdd vss latch

.ends comparator_slice

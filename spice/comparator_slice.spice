* Comparator slice with its capacitor arrays

.include cap_array.spice
.include preamp.spice
.include latch.spice

.subckt comparator_slice vinp vinn tapp tapn reference4p reference2p reference1p vr1p reference4n reference2n
+ reference1n vr1n sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe
+ vbn vbp dout vdd vss

* input arrays
xarrayp topp vinp tapp reference4p reference2p reference1p vr1p sample sample_b coarse coarse_b fine fine_b
+ vdd vss cap_array
xarrayn topn vinn tapn reference4n reference2n reference1n vr1n sample sample_b coarse coarse_b fine fine_b
+ vdd vss cap_array

* first stage, crossed so that a positive input difference raises first1p
* A 0.3u channel lowers the pair's threshold by about 0.1 V against 0.13u, which the tail needs at
* ss_cold. Its gate and Miller part keep alpha near 0.6.
* 32 tail fingers against 68u of injection a side leave the loads about 14%, for a gain near 4
* and a time constant near 0.7 ns at ss_cold with the coupling capacitors as load.
* The feedback switches, 1u by 0.25u, clear a full-scale conversion from the top plates within the
* 10 ns of tracking at ss_cold, where both devices sit near threshold at the 0.6 V common mode;
* 0.3u by 0.5u left the next 3.9 mV decision wrong. Their charge is stored by stage 2, which still
* autozeroes when az1 opens.
* Its common-mode sink takes more than the 68u of injection at ss_cold, so a side whose pair
* is cut off by the coarse overdrive still keeps its load on while equalise is closed.
xstage1 topn topp first1p first1n az1 az1_b equalise equalise_b vbn vbp vdd vss preamp
+ wpair=10u lpair=0.3u tails=32 injects=17 loads=4 wload=4u lload=0.5u wswitch=1u lswitch=0.25u
+ wsink=8u lsink=0.13u

* coupling, about 55 fF, so beta2 stays near 0.45 with the larger stage-2 pair
xcouplep second2p first1p cap_cmim w=6u l=6u
xcouplen second2n first1n cap_cmim w=6u l=6u

* second stage, long pair of 4 um2 for about 2.8 mV of residual offset
* 14 tail fingers against 32u of injection a side leave the loads about 10%, for a gain near 6.
* Its feedback switches, 2u by 0.13u, are wide and short, so its autozero loop follows stage 1
* between the az1 and az2 edges and clears a full-scale conversion within the tracking window.
xstage2 second2p second2n out2p out2n az2 az2_b equalise equalise_b vbn vbp vdd vss preamp
+ wpair=8u lpair=0.5u tails=14 injects=8 loads=1 wload=4u lload=0.5u wswitch=2u lswitch=0.13u
+ wsink=4u lsink=0.13u

* latch
xlatch out2p out2n strobe dout vdd vss latch

.ends comparator_slice

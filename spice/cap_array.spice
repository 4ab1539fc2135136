* Three-bit capacitor array with bottom-plate switches

.subckt cap_array top vin tap reference4 reference2 reference1 vr1 sample sample_b coarse coarse_b fine fine_b
+ vdd vss

* unit capacitors, 10 fF each: 4C, 2C, C and the terminating C
xc4_1 top bottom4 cap_cmim w=2.58u l=2.58u
xc4_2 top bottom4 cap_cmim w=2.58u l=2.58u
xc4_3 top bottom4 cap_cmim w=2.58u l=2.58u
xc4_4 top bottom4 cap_cmim w=2.58u l=2.58u
xc2_1 top bottom2 cap_cmim w=2.58u l=2.58u
xc2_2 top bottom2 cap_cmim w=2.58u l=2.58u
xc1_1 top bottom1 cap_cmim w=2.58u l=2.58u
xct_1 top bottomt cap_cmim w=2.58u l=2.58u

* Switch widths follow each group's capacitance, so every group settles with the same time constant.
* A unit gate is 1.5u/3u. At mid-range at ss_cold both devices sit in weak inversion, and at 1u/2u
* the plates tracked a 62 mV step with a 4 ns to 6 ns time constant, so a coarse threshold kept up
* to 4 mV of the fine reference that its plates had just left. At 2u/4u the junctions they add to
* the plates cost the fine step after a select step at ss_cold most of its margin.
* Each group's fine switch goes straight to its reference pin, which the top level wires to vr1 or
* vr2 by the slice's preset, so no select in series adds its resistance and junctions to the buses.

* group 4 to the input, its tap and its reference pin
xin4n bottom4 sample vin vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xin4p bottom4 sample_b vin vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xtap4n bottom4 coarse tap vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xtap4p bottom4 coarse_b tap vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u
xfine4n bottom4 fine reference4 vss sg13_lv_nmos w=6u l=0.13u ng=2 as=2.04p ad=1.14p ps=13.36u pd=6.76u
xfine4p bottom4 fine_b reference4 vdd sg13_lv_pmos w=12u l=0.13u ng=2 as=4.08p ad=2.28p ps=25.36u pd=12.76u

* group 2 to the input, its tap and its reference pin
xin2n bottom2 sample vin vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xin2p bottom2 sample_b vin vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xtap2n bottom2 coarse tap vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtap2p bottom2 coarse_b tap vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u
xfine2n bottom2 fine reference2 vss sg13_lv_nmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfine2p bottom2 fine_b reference2 vdd sg13_lv_pmos w=6u l=0.13u as=2.04p ad=2.04p ps=12.68u pd=12.68u

* group 1 to the input, its tap and its reference pin
xin1n bottom1 sample vin vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xin1p bottom1 sample_b vin vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtap1n bottom1 coarse tap vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtap1p bottom1 coarse_b tap vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfine1n bottom1 fine reference1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfine1p bottom1 fine_b reference1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* group t to the input, its tap and vr1
xintn bottomt sample vin vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xintp bottomt sample_b vin vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xtaptn bottomt coarse tap vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xtaptp bottomt coarse_b tap vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
xfinetn bottomt fine vr1 vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u
xfinetp bottomt fine_b vr1 vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

.ends cap_array

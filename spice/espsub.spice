* espsub two-step subranging converter

.include ladder.spice
.include tap_mux.spice
.include comparator_slice.spice
.include bias.spice
.include phase_driver.spice
.include control_cosim.spice

.subckt espsub vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd vss control_delay=100p

* reference string and fine range
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vss ladder
xmux vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vrefp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vr1p vr2p vr1n vr2n vdd vss tap_mux

* slice k compares against taps k and 8-k, and its fine preset k puts each group's reference pin
* on vr2 where the group's bit of k is set, on vr1 where it is clear
xslice1 vinp vinn tap1 tap7 vr1p vr1p vr2p vr1p vr1n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout1 vdd vss comparator_slice
xslice2 vinp vinn tap2 tap6 vr1p vr2p vr1p vr1p vr1n vr2n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout2 vdd vss comparator_slice
xslice3 vinp vinn tap3 tap5 vr1p vr2p vr2p vr1p vr1n vr2n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout3 vdd vss comparator_slice
xslice4 vinp vinn tap4 tap4 vr2p vr1p vr1p vr1p vr2n vr1n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout4 vdd vss comparator_slice
xslice5 vinp vinn tap5 tap3 vr2p vr1p vr2p vr1p vr2n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout5 vdd vss comparator_slice
xslice6 vinp vinn tap6 tap2 vr2p vr2p vr1p vr1p vr2n vr2n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout6 vdd vss comparator_slice
xslice7 vinp vinn tap7 tap1 vr2p vr2p vr2p vr1p vr2n vr2n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout7 vdd vss comparator_slice

* bias and timing
xbias vbn vbp vdd vss bias
xphase clk clk_buf enable_track enable_coarse enable_fine enable_reference
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd vss phase_driver

* conversion control
xcontrol rst_n clk_buf dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ enable_track enable_coarse enable_fine enable_reference sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 code0 code1 code2 code3 code4 code5 valid vdd vss control_cosim
+ delay={control_delay}

* wiring along the row of seven slices, estimated at 0.2 fF/um over 300 um
cwirevinp vinp vss 60f
cwirevinn vinn vss 60f
cwirevr1p vr1p vss 60f
cwirevr2p vr2p vss 60f
cwirevr1n vr1n vss 60f
cwirevr2n vr2n vss 60f
cwirevbn vbn vss 60f
cwirevbp vbp vss 60f
cwiresample sample vss 60f
cwiresample_b sample_b vss 60f
cwirecoarse coarse vss 60f
cwirecoarse_b coarse_b vss 60f
cwirefine fine vss 60f
cwirefine_b fine_b vss 60f
cwireaz1 az1 vss 60f
cwireaz1_b az1_b vss 60f
cwireaz2 az2 vss 60f
cwireaz2_b az2_b vss 60f
cwireequalise equalise vss 60f
cwireequalise_b equalise_b vss 60f
cwirestrobe strobe vss 60f

* taps run about 100 um to their slices
cwiretap1 tap1 vss 20f
cwiretap2 tap2 vss 20f
cwiretap3 tap3 vss 20f
cwiretap4 tap4 vss 20f
cwiretap5 tap5 vss 20f
cwiretap6 tap6 vss 20f
cwiretap7 tap7 vss 20f

* dout lines to the control, about 100 um
cwiredout1 dout1 vss 20f
cwiredout2 dout2 vss 20f
cwiredout3 dout3 vss 20f
cwiredout4 dout4 vss 20f
cwiredout5 dout5 vss 20f
cwiredout6 dout6 vss 20f
cwiredout7 dout7 vss 20f

.ends espsub

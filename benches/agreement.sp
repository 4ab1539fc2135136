* espsub transitions bisected on the slice row
.include $header
.include $netlist

* segment held on the tap mux, frames of the search and each slice's first input, from the bench's script
$parameters

.param period={1/fclk} frame={4*period} duty=0.5
.param ramp=10n reset_end={7*period} first_frame={reset_end+period}
.csparam first_frame_time={first_frame}
.csparam frame_time={frame}
.csparam period_time={period}
.csparam duty_value={duty}

* supplies and references from 0 V
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 10p
vrefhi refhi 0 pwl(0 0 {ramp} {vrefp})
rrefhi refhi vrefp 2
vreflo reflo 0 pwl(0 0 {ramp} {vrefn})
rreflo reflo vrefn 2
vcommon common 0 pwl(0 0 {ramp} {vcm})

* clock with 100 ps edges through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p {duty*period-100p} {period})
rclock clocksource clk 50
cclockbuffer clk_buf 0 20f

* control enables, 0.1 ns after each rising edge through 50 ohm
* enable_track follows the supply ramp and stays high through reset, as the control's reset gives it.
.param track_low={reset_end+0.1n}
vtrack tracksource 0 pwl(0 0 {ramp} {vdd} {track_low} {vdd} {track_low+100p} 0
+ {track_low+3*period} 0 {track_low+3*period+100p} {vdd} {track_low+frame} {vdd} {track_low+frame+100p} 0)
+ r={track_low+100p}
vcoarse coarsesource 0 pulse(0 {vdd} {first_frame+0.1n} 100p 100p {period-100p} {frame})
vfine finesource 0 pulse(0 {vdd} {first_frame+period+0.1n} 100p 100p {period-100p} {frame})
vreference referencesource 0 pulse(0 {vdd} {first_frame+0.1n} 100p 100p {2*period-100p} {frame})
rtrack tracksource enable_track 50
rcoarse coarsesource enable_coarse 50
rfine finesource enable_fine 50
rreference referencesource enable_reference 50

* tap select, code 0 from reset, then the held segment from the first frame's state 2
* The control would move sel at every state 2. It is held here, as a steady input in the segment holds it.
.param select_time={first_frame+period+0.1n}
.func selected(code) {code == segment ? vdd : 0}
.func released(code) {code == 0 ? vdd : 0}
vsel0 sel0source 0 pwl(0 0 {ramp} {released(0)} {select_time} {released(0)} {select_time+100p} {selected(0)})
vsel1 sel1source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(1)})
vsel2 sel2source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(2)})
vsel3 sel3source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(3)})
vsel4 sel4source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(4)})
vsel5 sel5source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(5)})
vsel6 sel6source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(6)})
vsel7 sel7source 0 pwl(0 0 {select_time} 0 {select_time+100p} {selected(7)})
rsel0 sel0source sel0 50
rsel1 sel1source sel1 50
rsel2 sel2source sel2 50
rsel3 sel3source sel3 50
rsel4 sel4source sel4 50
rsel5 sel5source sel5 50
rsel6 sel6source sel6 50
rsel7 sel7source sel7 50

* one input a slice through 200 ohm, each step given a 0.3 ns edge
vstep1 step1 0 dc {start1}
vstep2 step2 0 dc {start2}
vstep3 step3 0 dc {start3}
vstep4 step4 0 dc {start4}
vstep5 step5 0 dc {start5}
vstep6 step6 0 dc {start6}
vstep7 step7 0 dc {start7}
redge1 step1 edge1 1k
redge2 step2 edge2 1k
redge3 step3 edge3 1k
redge4 step4 edge4 1k
redge5 step5 edge5 1k
redge6 step6 edge6 1k
redge7 step7 edge7 1k
cedge1 edge1 0 0.3p
cedge2 edge2 0 0.3p
cedge3 edge3 0 0.3p
cedge4 edge4 0 0.3p
cedge5 edge5 0 0.3p
cedge6 edge6 0 0.3p
cedge7 edge7 0 0.3p
esourcep1 sourcep1 common edge1 0 0.5
esourcen1 sourcen1 common edge1 0 -0.5
esourcep2 sourcep2 common edge2 0 0.5
esourcen2 sourcen2 common edge2 0 -0.5
esourcep3 sourcep3 common edge3 0 0.5
esourcen3 sourcen3 common edge3 0 -0.5
esourcep4 sourcep4 common edge4 0 0.5
esourcen4 sourcen4 common edge4 0 -0.5
esourcep5 sourcep5 common edge5 0 0.5
esourcen5 sourcen5 common edge5 0 -0.5
esourcep6 sourcep6 common edge6 0 0.5
esourcen6 sourcen6 common edge6 0 -0.5
esourcep7 sourcep7 common edge7 0 0.5
esourcen7 sourcen7 common edge7 0 -0.5
rsourcep1 sourcep1 vinp1 200
rsourcen1 sourcen1 vinn1 200
rsourcep2 sourcep2 vinp2 200
rsourcen2 sourcen2 vinn2 200
rsourcep3 sourcep3 vinp3 200
rsourcen3 sourcen3 vinn3 200
rsourcep4 sourcep4 vinp4 200
rsourcen4 sourcen4 vinn4 200
rsourcep5 sourcep5 vinp5 200
rsourcen5 sourcen5 vinn5 200
rsourcep6 sourcep6 vinp6 200
rsourcen6 sourcen6 vinn6 200
rsourcep7 sourcep7 vinp7 200
rsourcen7 sourcen7 vinn7 200

* reference string and fine range
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xmux vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vrefp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7 vr1p vr2p vr1n vr2n vdd 0 tap_mux

* slice k compares against taps k and 8-k, and its fine preset k puts each group's reference pin
* on vr2 where the group's bit of k is set, on vr1 where it is clear
xslice1 vinp1 vinn1 tap1 tap7 vr1p vr1p vr2p vr1p vr1n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout1 vdd 0 comparator_slice
xslice2 vinp2 vinn2 tap2 tap6 vr1p vr2p vr1p vr1p vr1n vr2n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout2 vdd 0 comparator_slice
xslice3 vinp3 vinn3 tap3 tap5 vr1p vr2p vr2p vr1p vr1n vr2n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout3 vdd 0 comparator_slice
xslice4 vinp4 vinn4 tap4 tap4 vr2p vr1p vr1p vr1p vr2n vr1n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout4 vdd 0 comparator_slice
xslice5 vinp5 vinn5 tap5 tap3 vr2p vr1p vr2p vr1p vr2n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout5 vdd 0 comparator_slice
xslice6 vinp6 vinn6 tap6 tap2 vr2p vr2p vr1p vr1p vr2n vr2n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout6 vdd 0 comparator_slice
xslice7 vinp7 vinn7 tap7 tap1 vr2p vr2p vr2p vr1p vr2n vr2n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout7 vdd 0 comparator_slice

* bias and timing
xbias vbn vbp vdd 0 bias
xphase clk clk_buf enable_track enable_coarse enable_fine enable_reference
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 phase_driver

* wiring along the row, estimated as in the converter
* Each input runs about 100 um to its own slice.
cwirevinp1 vinp1 0 20f
cwirevinn1 vinn1 0 20f
cwirevinp2 vinp2 0 20f
cwirevinn2 vinn2 0 20f
cwirevinp3 vinp3 0 20f
cwirevinn3 vinn3 0 20f
cwirevinp4 vinp4 0 20f
cwirevinn4 vinn4 0 20f
cwirevinp5 vinp5 0 20f
cwirevinn5 vinn5 0 20f
cwirevinp6 vinp6 0 20f
cwirevinn6 vinn6 0 20f
cwirevinp7 vinp7 0 20f
cwirevinn7 vinn7 0 20f
cwirevr1p vr1p 0 60f
cwirevr2p vr2p 0 60f
cwirevr1n vr1n 0 60f
cwirevr2n vr2n 0 60f
cwirevbn vbn 0 60f
cwirevbp vbp 0 60f
cwiresample sample 0 60f
cwiresample_b sample_b 0 60f
cwirecoarse coarse 0 60f
cwirecoarse_b coarse_b 0 60f
cwirefine fine 0 60f
cwirefine_b fine_b 0 60f
cwireaz1 az1 0 60f
cwireaz1_b az1_b 0 60f
cwireaz2 az2 0 60f
cwireaz2_b az2_b 0 60f
cwireequalise equalise 0 60f
cwireequalise_b equalise_b 0 60f
cwirestrobe strobe 0 60f
cwiretap1 tap1 0 20f
cwiretap2 tap2 0 20f
cwiretap3 tap3 0 20f
cwiretap4 tap4 0 20f
cwiretap5 tap5 0 20f
cwiretap6 tap6 0 20f
cwiretap7 tap7 0 20f

* dout lines to the control, about 100 um and its input
cdout1 dout1 0 20f
cdout2 dout2 0 20f
cdout3 dout3 0 20f
cdout4 dout4 0 20f
cdout5 dout5 0 20f
cdout6 dout6 0 20f
cdout7 dout7 0 20f

.tran 20p {first_frame+frames*frame} 0 0.2n uic

.control
set num_threads=1
save vdd dout1 dout2 dout3 dout4 dout5 dout6 dout7
.endc
.end

* Slice bench surroundings
* The control states come 0.1 ns after each clock edge, as the control logic gives them.

.param period={1/fclk}

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
cdecouple vdd 0 10p
vrefhi refhi 0 {vrefp}
rrefhi refhi vrefp 2
vreflo reflo 0 {vrefn}
rreflo reflo vrefn 2
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* bias and timing
xbias vbn vbp vdd 0 bias
xphase clk clk_buf track phase1 phase2 vbn vbp sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 phase_driver

* clock with 100 ps edges through 50 ohm
vclock clocksource 0 pulse(0 {vdd} 0 100p 100p {period/2-100p} {period})
rclock clocksource clk 50
cclockbuffer clk_buf 0 20f

* state 0, then 1 and 2; the operating point stands for the autozero of state 3
vtrack track 0 pwl(0 {vdd} {period+0.1n} {vdd} {period+0.2n} 0 {3*period+0.1n} 0 {3*period+0.2n} {vdd})
vphase1 phase1 0 pwl(0 0 {period+0.1n} 0 {period+0.2n} {vdd} {2*period+0.1n} {vdd} {2*period+0.2n} 0)
vphase2 phase2 0 pwl(0 0 {2*period+0.1n} 0 {2*period+0.2n} {vdd} {3*period+0.1n} {vdd} {3*period+0.2n} 0)

* other six slices and the row's wiring, estimated
cloadsample sample 0 240f
cloadsampleb sample_b 0 420f
cloadcoarse coarse 0 240f
cloadcoarseb coarse_b 0 420f
cloadfine fine 0 150f
cloadfineb fine_b 0 90f
cloadaz1 az1 0 60f
cloadaz1b az1_b 0 60f
cloadaz2 az2 0 60f
cloadaz2b az2_b 0 60f
cloadequalise equalise 0 60f
cloadequaliseb equalise_b 0 60f
cloadstrobe strobe 0 110f
cloadvbn vbn 0 60f
cloadvbp vbp 0 60f

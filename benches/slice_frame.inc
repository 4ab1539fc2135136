* Slice bench surroundings
*
* Parameters for the decks that include this file (run .tran with uic):
*   period       clock period, 1/fclk
*   frame        one conversion, four clocks
*   duty         clock duty cycle, 0.5 unless signoff sets it
*   ramp         supplies and references rise from 0 V over this time
*   reset_end    rising edge that starts state 0 of the first frame; the
*                enables hold reset (tracking, no strobe) until just after it
*   first_frame  rising edge that starts state 1 of the first frame
* Rising clock edges fall at whole periods from time zero, so state s (1 to 3)
* of frame n starts at first_frame + n*frame + (s-1)*period, and the falling
* edge of a state comes duty*period after its rising edge.

.param period={1/fclk}
.param frame={4*period}
.param duty=0.5
.param ramp=10n
.param reset_end={7*period}
.param first_frame={reset_end+period}

* ramp supplies and references from 0 V
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
cdecouple vdd 0 10p
vrefhi refhi 0 pwl(0 0 {ramp} {vrefp})
rrefhi refhi vrefp 2
vreflo reflo 0 pwl(0 0 {ramp} {vrefn})
rreflo reflo vrefn 2
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* bias and timing
xbias vbn vbp vdd 0 bias
xphase clk clk_buf enable_track enable_coarse enable_fine enable_reference
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 phase_driver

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

* espsub code centres, 64 conversions
.include ../spice/espsub.spice

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

.param period={1/fclk} frame={4/fclk} lsb={2*(vrefp-vrefn)/64}
.param edge=1n

* supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 0.5
vrefhi refhi 0 {vrefp}
rrefhi refhi vrefp 2
vreflo reflo 0 {vrefn}
rreflo reflo vrefn 2

* clock with 100 ps edges through 50 ohm
* The first rising edge comes half a period in, so no event of the control falls on the initial time point.
vclock clocksource 0 pulse(0 {vdd} {period/2} 100p 100p {period/2-100p} {period})
rclock clocksource clk 50

* reset released just after a falling edge
vreset resetsource 0 pwl(0 0 {2*period+0.2n} 0 {2*period+0.3n} {vdd})
rreset resetsource rst_n 50

* one code centre a frame, each change a 1 ns ramp while the arrays track
* The steps are a pulsed current integrated on a capacitor, because a B-source staircase with floor()
* stalled the solver at the first time point.
.param start={5.5/fclk+1n}
istep 0 stair pulse(0 {lsb*1p/edge} {start} 1p 1p {edge-1p} {frame})
cstair stair 0 1p
rstair stair 0 1e12
vbase base 0 {0.5*lsb-0.5}
esignal signal base stair 0 1
bsourcep sourcep 0 v=vcm + v(signal)/2
bsourcen sourcen 0 v=vcm - v(signal)/2
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

xdut vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd 0 espsub

* output loads
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
cvalid valid 0 20f

* A 50 ps step limit keeps the latch regeneration and the control's events from stalling the solver.
.tran 20p {259/fclk} 0 0.05n

.control
set wr_singlescale
set wr_vecnames
save signal xdut.az2 valid code0 code1 code2 code3 code4 code5
run
wrdata codes.txt v(signal) v(xdut.az2) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

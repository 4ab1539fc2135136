* espsub sine near 4.9 MHz, 64 conversions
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

* -1 dBFS tone near 4.9 MHz
.param amplitude={0.5*64*lsb*10**(-1/20)} tone={0.049*fclk}
vsignal signal 0 sin(0 {amplitude} {tone})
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
save signal xdut.az2 valid code0 code1 code2 code3 code4 code5 clk xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5 xdut.sel6 xdut.sel7
save supply refhi reflo vsupply#branch vrefhi#branch vreflo#branch
run
wrdata sine.txt v(signal) v(xdut.az2) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(clk)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(supply) v(refhi) v(reflo) i(vsupply) i(vrefhi) i(vreflo)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

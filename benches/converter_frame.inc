* Converter bench surroundings
* The chip starts from a supply ramp with every node at 0 V (the decks run .tran with uic), is held in
* reset for seven clocks while the bias and both autozero loops settle, and leaves reset on the rising
* edge after the falling edge at 7 periods. The lead-in conversion then samples at the falling edge at
* 8 periods (first_sample) and every later one a frame after it.

.param period={1/fclk} frame={4/fclk} lsb={2*(vrefp-vrefn)/64}

* Every control output leaves d_cosim at the routed control's clock to output of sel at its slow
* corner (flow bench), at every corner, because a shorter delay moves sel before the arrays reach
* the references and hides their second kick.
.param control_delay=1.72n
.param ramp=10n release={7*period+0.2n} first_sample={8*period}
* The run ends after the last valid pulse, which the control's output delay moves later.
.param conversions=9 stop={first_sample+(conversions-1)*frame+4.7*period+control_delay}

* supplies and references from 0 V
vsupply supply 0 pwl(0 0 {ramp} {vdd})
rsupply supply vdd 0.5
vrefhi refhi 0 pwl(0 0 {ramp} {vrefp})
rrefhi refhi vrefp 2
vreflo reflo 0 pwl(0 0 {ramp} {vrefn})
rreflo reflo vrefn 2
vcommon common 0 pwl(0 0 {ramp} {vcm})

* clock with 100 ps edges through 50 ohm, high for the duty cycle's share of each period
* The first rising edge comes half a period in, so no event of the control falls on the initial time point.
.param duty=0.5
vclock clocksource 0 pulse(0 {vdd} {period/2} 100p 100p {duty*period-100p} {period})
rclock clocksource clk 50

* reset released just after a falling edge
vreset resetsource 0 pwl(0 0 {release} 0 {release+0.1n} {vdd})
rreset resetsource rst_n 50

* input through 200 ohm from the deck's v(signal)
esourcep sourcep common signal 0 0.5
esourcen sourcen common signal 0 -0.5
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

xdut vinp vinn vrefp vrefn clk rst_n code0 code1 code2 code3 code4 code5 valid vdd 0 espsub
+ control_delay={control_delay}

* output loads
ccode0 code0 0 20f
ccode1 code1 0 20f
ccode2 code2 0 20f
ccode3 code3 0 20f
ccode4 code4 0 20f
ccode5 code5 0 20f
cvalid valid 0 20f

* solver settings of the converter benches
* Device evaluation takes nine tenths of the CPU. A charge tolerance ten times SPICE's default stops
* the step control from rejecting points on the small gate and wiring nodes. KLU is set here and not
* globally, because it breaks .noise. abstol=1e-10 and vntol=1e-5 saved more, but stopped sine part 2
* at tt with 'timestep too small'. A 200 ps step limit, or chgtol=1e-12, moved the sine's power by
* 10 uW to 30 uW. A 100 ps step limit stopped sine part 0 at tt with 'timestep too small' at the
* lead-in's fine strobe, so the step limit stays at 50 ps.
.options klu chgtol=1e-13
.tran 20p {stop} 0 0.05n uic

* espsub sine near 4.9 MHz, one part of eight
.include ../spice/espsub.spice

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8 part=0

.include converter_frame.inc
.include aperture.inc

* stated aperture delay as a column of the table, in seconds
vaperture aperture 0 dc {aperture_delay}

* -1 dBFS tone near 4.9 MHz, continuous over the parts
* Part p's lead-in samples conversion 8p-1 of one 64-conversion record, so the phase at time zero
* places that record's sample instants on this run's own.
.param amplitude={0.5*64*lsb*10**(-1/20)} tone={0.049*fclk}
.param phase={360*tone*((8*part-1)*frame-first_sample)}
vtone tone 0 sin(0 {amplitude} {tone} 0 0 {phase})
vrise rise 0 pwl(0 0 {ramp} 1)
bsignal signal 0 v=v(rise)*v(tone)

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save signal aperture xdut.az2 valid code0 code1 code2 code3 code4 code5 clk xdut.sel0 xdut.sel1 xdut.sel2 xdut.sel3 xdut.sel4 xdut.sel5 xdut.sel6 xdut.sel7
save supply refhi reflo vsupply#branch vrefhi#branch vreflo#branch
* the control's inputs, for the post's transistor run of the routed control
save rst_n xdut.clk_buf xdut.dout1 xdut.dout2 xdut.dout3 xdut.dout4 xdut.dout5 xdut.dout6 xdut.dout7
run
wrdata sine.txt v(signal) v(aperture) v(xdut.az2) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(clk)
+ v(xdut.sel0) v(xdut.sel1) v(xdut.sel2) v(xdut.sel3) v(xdut.sel4) v(xdut.sel5) v(xdut.sel6) v(xdut.sel7)
+ v(supply) v(refhi) v(reflo) i(vsupply) i(vrefhi) i(vreflo)
+ v(rst_n) v(xdut.clk_buf) v(xdut.dout1) v(xdut.dout2) v(xdut.dout3) v(xdut.dout4) v(xdut.dout5) v(xdut.dout6) v(xdut.dout7)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

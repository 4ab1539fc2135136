* espsub code centres, one part of eight
.include ../spice/espsub.spice

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8 part=0

.include converter_frame.inc

* one code centre a frame, each change a 1 ns ramp early in tracking
* Part p converts codes 8p to 8p+7 after a lead-in conversion of the code before them (63 before part 0).
.param first_code={8*part} lead_code={part > 0 ? 8*part-1 : 63}
.param settle={first_sample-9.5n} edge=1n
.func centre(code) {(code+0.5-32)*lsb}
vsignal signal 0 pwl(0 0 {ramp} {centre(lead_code)}
+ {settle+1*frame} {centre(lead_code)} {settle+1*frame+edge} {centre(first_code)}
+ {settle+2*frame} {centre(first_code)} {settle+2*frame+edge} {centre(first_code+1)}
+ {settle+3*frame} {centre(first_code+1)} {settle+3*frame+edge} {centre(first_code+2)}
+ {settle+4*frame} {centre(first_code+2)} {settle+4*frame+edge} {centre(first_code+3)}
+ {settle+5*frame} {centre(first_code+3)} {settle+5*frame+edge} {centre(first_code+4)}
+ {settle+6*frame} {centre(first_code+4)} {settle+6*frame+edge} {centre(first_code+5)}
+ {settle+7*frame} {centre(first_code+5)} {settle+7*frame+edge} {centre(first_code+6)}
+ {settle+8*frame} {centre(first_code+6)} {settle+8*frame+edge} {centre(first_code+7)})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save signal xdut.az2 valid code0 code1 code2 code3 code4 code5
* stage 2 of every slice at the fine strobe, for the fine margin
save xdut.strobe xdut.fine xdut.xslice1.out2p xdut.xslice1.out2n xdut.xslice2.out2p xdut.xslice2.out2n xdut.xslice3.out2p xdut.xslice3.out2n
save xdut.xslice4.out2p xdut.xslice4.out2n xdut.xslice5.out2p xdut.xslice5.out2n xdut.xslice6.out2p xdut.xslice6.out2n xdut.xslice7.out2p xdut.xslice7.out2n
run
wrdata codes.txt v(signal) v(xdut.az2) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.strobe) v(xdut.fine) v(xdut.xslice1.out2p) v(xdut.xslice1.out2n) v(xdut.xslice2.out2p) v(xdut.xslice2.out2n) v(xdut.xslice3.out2p) v(xdut.xslice3.out2n)
+ v(xdut.xslice4.out2p) v(xdut.xslice4.out2n) v(xdut.xslice5.out2p) v(xdut.xslice5.out2n) v(xdut.xslice6.out2p) v(xdut.xslice6.out2n) v(xdut.xslice7.out2p) v(xdut.xslice7.out2n)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

* espsub conversions after full-scale conversions of the other sign
.include ../spice/espsub.spice

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

.include converter_frame.inc

* levels in mV, each 3.9 mV from a coarse threshold and 0.75 LSB from its deciding slice's fine one
* Every level follows a full-scale conversion of the other sign, so the tap select moves five to seven
* segments before it and lands the falling buses on taps 2 and 3 and the rising ones on taps 5 and 6.
.param full=480m
.param level1=-253.9m level3=253.9m level5=-128.9m level7=128.9m

* each level held from 1 ns after the rising edge that starts the conversion before it
* The input has then settled long before tracking, and the conversion before it has already sampled.
.param move={first_sample+period/2+1n-frame} edge=1n
vsignal signal 0 pwl(0 {full}
+ {move+1*frame} {full} {move+1*frame+edge} {level1}
+ {move+2*frame} {level1} {move+2*frame+edge} {-full}
+ {move+3*frame} {-full} {move+3*frame+edge} {level3}
+ {move+4*frame} {level3} {move+4*frame+edge} {full}
+ {move+5*frame} {full} {move+5*frame+edge} {level5}
+ {move+6*frame} {level5} {move+6*frame+edge} {-full}
+ {move+7*frame} {-full} {move+7*frame+edge} {level7}
+ {move+8*frame} {level7} {move+8*frame+edge} {full})

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save signal xdut.az2 valid code0 code1 code2 code3 code4 code5
* stage 2 of every slice at the fine strobe, for the fine margin
save xdut.strobe xdut.fine xdut.xslice1.out2p xdut.xslice1.out2n xdut.xslice2.out2p xdut.xslice2.out2n xdut.xslice3.out2p xdut.xslice3.out2n
save xdut.xslice4.out2p xdut.xslice4.out2n xdut.xslice5.out2p xdut.xslice5.out2n xdut.xslice6.out2p xdut.xslice6.out2n xdut.xslice7.out2p xdut.xslice7.out2n
run
wrdata select_step.txt v(signal) v(xdut.az2) v(valid) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5)
+ v(xdut.strobe) v(xdut.fine) v(xdut.xslice1.out2p) v(xdut.xslice1.out2n) v(xdut.xslice2.out2p) v(xdut.xslice2.out2n) v(xdut.xslice3.out2p) v(xdut.xslice3.out2n)
+ v(xdut.xslice4.out2p) v(xdut.xslice4.out2n) v(xdut.xslice5.out2p) v(xdut.xslice5.out2n) v(xdut.xslice6.out2p) v(xdut.xslice6.out2n) v(xdut.xslice7.out2p) v(xdut.xslice7.out2n)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

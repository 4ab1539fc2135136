* espsub comparator decision time and recovery
.include ../spice/comparator_slice.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/phase_driver.spice
.include slice_frame.inc

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

* vdiff at the input; coarse code and preset of the fine step
.param vdiff=0.0039 coarse_code=4 preset_code=0
.param segment={(vrefp-vrefn)/8}

* input through 200 ohm
vsourcep sourcep 0 {vcm+vdiff/2}
vsourcen sourcen 0 {vcm-vdiff/2}
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* fine references as the tap mux would give them, through its 500 ohm
vvr1p vr1psource 0 {vrefn+coarse_code*segment}
vvr2p vr2psource 0 {vrefn+(coarse_code+1)*segment}
vvr1n vr1nsource 0 {vrefp-coarse_code*segment}
vvr2n vr2nsource 0 {vrefp-(coarse_code+1)*segment}
rvr1p vr1psource vr1p 500
rvr2p vr2psource vr2p 500
rvr1n vr1nsource vr1n 500
rvr2n vr2nsource vr2n 500
cvr1p vr1p 0 300f
cvr2p vr2p 0 300f
cvr1n vr1n 0 300f
cvr2n vr2n 0 300f

* preset pins
vpreset2 preset2 0 {vdd*floor(preset_code/4)}
vpreset1 preset1 0 {vdd*(floor(preset_code/2)-2*floor(preset_code/4))}
vpreset0 preset0 0 {vdd*(preset_code-2*floor(preset_code/2))}

* middle slice
xdut vinp vinn tap4 tap4 vr1p vr2p vr1n vr2n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe preset2 preset1 preset0 vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

.tran 20p {3*period} 0 0.2n

.control
set num_threads=1
save dout vdd strobe coarse fine xdut.xlatch.outp xdut.xlatch.outn

* time from the tap connect to a 90% latch split, both signs
* Loop state is kept in variables, because each run opens a new plot.
set slowest = 0
foreach applied 0.0039 -0.0039
  alterparam vdiff = $applied
  alterparam coarse_code = 4
  alterparam preset_code = 0
  reset
  run
  meas tran supply find v(vdd) at=1n
  let level = 0.9 * supply
  let coarse_half = v(coarse) - v(vdd) / 2
  meas tran connect when coarse_half=0 rise=1
  let split = abs(v(xdut.xlatch.outp) - v(xdut.xlatch.outn))
  meas tran settled when split=$&level rise=1
  let taken_ns = (settled - connect) * 1e9
  print taken_ns
  if taken_ns gt $slowest
    set slowest = "$&taken_ns"
  end
end
let decision_ns = $slowest
print decision_ns

* recovery: full-scale coarse overdrive, then 3.9 mV of the other sign in the fine step
* Code 7 with preset 7 puts the fine threshold at +484.4 mV, code 0 with preset 1 at -484.4 mV.
set recovery_errors = 0
foreach case 1 2
  if $case = 1
    alterparam vdiff = 0.4805
    alterparam coarse_code = 7
    alterparam preset_code = 7
    set expected = 0
  else
    alterparam vdiff = -0.4805
    alterparam coarse_code = 0
    alterparam preset_code = 1
    set expected = 1
  end
  reset
  run
  meas tran supply find v(vdd) at=1n
  let strobe_half = v(strobe) - v(vdd) / 2
  meas tran fine_strobe when strobe_half=0 rise=2
  let readout = fine_strobe + 2.5e-9
  meas tran fine_decision find v(dout) at=$&readout
  let fine_bit = fine_decision gt supply / 2
  print fine_bit
  if fine_bit ne $expected
    let errors = $recovery_errors + 1
    set recovery_errors = "$&errors"
  end
end
let recovery_errors = $recovery_errors
print recovery_errors
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

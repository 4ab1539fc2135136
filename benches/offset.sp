* espsub comparator offset after autozero
.include ../spice/comparator_slice.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/phase_driver.spice
.include slice_frame.inc

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8
.param vdiff=0

* input through 200 ohm, about the middle slice's threshold
vsourcep sourcep 0 {vcm+vdiff/2}
vsourcen sourcen 0 {vcm-vdiff/2}
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* middle slice, fine references at their code-32 taps
xdut vinp vinn tap4 tap4 tap4 tap5 tap4 tap3 sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 0 vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

.tran 20p {2*period} 0 0.2n

.control
set num_threads=1
save dout vdd strobe xdut.topp xdut.topn xdut.first1p xdut.first1n xdut.second2p xdut.second2n xdut.out2p xdut.out2n

* bisect the input that flips the coarse decision
* The window is about five sigma of the budget either side, and eight halvings leave 39 uV.
* Loop state is kept in variables, because each run opens a new plot.
set low = -0.005
set high = 0.005
set step = 0
repeat 8
  let count = $step + 1
  set step = "$&count"
  echo offset: bisection step $step of 8
  let middle = ($low + $high) / 2
  set middle = "$&middle"
  alterparam vdiff = $middle
  reset
  run
  let strobe_half = v(strobe) - v(vdd) / 2
  meas tran strobe_time when strobe_half=0 rise=1
  let readout = strobe_time + 2.5e-9
  meas tran decision find v(dout) at=$&readout
  meas tran supply find v(vdd) at=$&readout
  if decision gt supply / 2
    set high = $middle
  else
    set low = $middle
  end
end
let offset_mv = ($low + $high) / 2 * 1000
print offset_mv
if $high ge 0.005
  echo offset: threshold at the top of the window
end
if $low le -0.005
  echo offset: threshold at the bottom of the window
end

* take the gains from two runs 0.5 mV either side of the threshold, just before the strobe
echo offset: gains at the threshold
foreach shift -0.0005 0.0005
  let applied = ($low + $high) / 2 + $shift
  set applied = "$&applied"
  alterparam vdiff = $applied
  reset
  run
  let strobe_half = v(strobe) - v(vdd) / 2
  meas tran strobe_time when strobe_half=0 rise=1
  let before = strobe_time - 0.1e-9
  let top = v(xdut.topn) - v(xdut.topp)
  let first = v(xdut.first1p) - v(xdut.first1n)
  let second = v(xdut.second2p) - v(xdut.second2n)
  let output = v(xdut.out2p) - v(xdut.out2n)
  meas tran top_value find top at=$&before
  meas tran first_value find first at=$&before
  meas tran second_value find second at=$&before
  meas tran output_value find output at=$&before
  if $shift lt 0
    set top_below = "$&top_value"
    set first_below = "$&first_value"
    set second_below = "$&second_value"
    set output_below = "$&output_value"
  else
    set top_above = "$&top_value"
    set first_above = "$&first_value"
    set second_above = "$&second_value"
    set output_above = "$&output_value"
  end
end
let alpha = ($top_above - $top_below) / 0.001
let a1 = ($first_above - $first_below) / ($top_above - $top_below)
let beta2 = ($second_above - $second_below) / ($first_above - $first_below)
let a2 = ($output_above - $output_below) / ($second_above - $second_below)
let gain = alpha * a1 * beta2 * a2
print alpha a1 beta2 a2 gain
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

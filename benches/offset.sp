* espsub comparator offset after autozero
.include ../spice/comparator_slice.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/phase_driver.spice
.include slice_frame.inc

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

* frame times and levels for the control section
.csparam first_frame_time={first_frame}
.csparam frame_time={frame}
.csparam period_time={period}
.csparam duty_value={duty}
.csparam vcm_value={vcm}

* input through 200 ohm, about the middle slice's threshold
vsourcep sourcep 0 dc {vcm}
vsourcen sourcen 0 dc {vcm}
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* middle slice, fine references at their code-32 taps
xdut vinp vinn tap4 tap4 tap4 tap5 tap4 tap3 sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 0 vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

* The converter benches' 50 ps step limit carries the latch through its regeneration at the strobe,
* where 0.2 ns stopped ff_hot seed 22 and 0.1 ns tt seed 15 with 'timestep too small'.
.tran 20p {first_frame+12*frame} 0 0.05n uic

.control
set num_threads=1
save dout vdd strobe xdut.topp xdut.topn xdut.first1p xdut.first1n xdut.second2p xdut.second2n xdut.out2p xdut.out2n

* bisect the input that flips the coarse decision, one frame a step
* One transient carries the whole search. It stops after each coarse decision, and the input moves
* while the arrays sit on their references, so the next tracking window takes it as the converter would.
* The first two frames after reset are left out, because their decisions still carry the start-up of
* the bias and both autozero loops (a third of the seeds then stopped at 2.52 mV either side).
* The window is about five sigma of the budget either side, and eight halvings leave 39 uV.
echo offset: two frames after reset
let stop_time = first_frame_time + frame_time + period_time + 2e-9
stop when time > $&stop_time
run
set low = -0.005
set high = 0.005
set middle = 0
set index = 0
while $index lt 8
  let shown = $index + 1
  echo offset: bisection frame $&shown of 8 at $middle V
  let stop_time = first_frame_time + ($index + 2) * frame_time + period_time + 2e-9
  delete all
  stop when time > $&stop_time
  resume
  let last = length(v(dout)) - 1
  let decision = v(dout)[last]
  let supply = v(vdd)[last]
  if decision gt supply / 2
    set high = $middle
  else
    set low = $middle
  end
  let centre = ($low + $high) / 2
  set middle = "$&centre"
  let plus = vcm_value + $middle / 2
  let minus = vcm_value - $middle / 2
  alter vsourcep dc = $&plus
  alter vsourcen dc = $&minus
  set index = "$&shown"
end
let offset_mv = $middle * 1000
print offset_mv
if $high ge 0.005
  echo offset: threshold at the top of the window
end
if $low le -0.005
  echo offset: threshold at the bottom of the window
end

* take the gains from two frames 0.5 mV either side of the threshold, at the strobe's clock edge
echo offset: gains at the threshold
let below = $middle - 0.0005
let plus = vcm_value + below / 2
let minus = vcm_value - below / 2
alter vsourcep dc = $&plus
alter vsourcen dc = $&minus
let stop_time = first_frame_time + 10 * frame_time + period_time + 2e-9
delete all
stop when time > $&stop_time
resume
let above = $middle + 0.0005
let plus = vcm_value + above / 2
let minus = vcm_value - above / 2
alter vsourcep dc = $&plus
alter vsourcen dc = $&minus
delete all
resume

let edge_below = first_frame_time + 10 * frame_time + duty_value * period_time
let edge_above = first_frame_time + 11 * frame_time + duty_value * period_time
let top = v(xdut.topn) - v(xdut.topp)
let first = v(xdut.first1p) - v(xdut.first1n)
let second = v(xdut.second2p) - v(xdut.second2n)
let output = v(xdut.out2p) - v(xdut.out2n)
meas tran top_below find top at=$&edge_below
meas tran top_above find top at=$&edge_above
meas tran first_below find first at=$&edge_below
meas tran first_above find first at=$&edge_above
meas tran second_below find second at=$&edge_below
meas tran second_above find second at=$&edge_above
meas tran output_below find output at=$&edge_below
meas tran output_above find output at=$&edge_above
let alpha = (top_above - top_below) / 0.001
let a1 = (first_above - first_below) / (top_above - top_below)
let beta2 = (second_above - second_below) / (first_above - first_below)
let a2 = (output_above - output_below) / (second_above - second_below)
let gain = alpha * a1 * beta2 * a2
print alpha a1 beta2 a2 gain
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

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
xdut vinp vinn tap4 tap4 tap5 tap4 tap4 tap4 tap3 tap4 tap4 tap4 sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

* search settings
* The first frame still carries the start-up of the bias and both autozero loops (at ss_cold stage 2's
* output moves by 0.64 mV from frame 0 to frame 1 at the same input), but the search below reads each
* decision against stage 2's own output, so an unsettled frame does not bias it.
.param settling_frames=0 frames=6
.csparam settling_time={settling_frames}
.csparam frame_count={frames}

* The converter benches' solver settings (converter_frame.inc). abstol and vntol are left at their
* defaults, as there, because the wider pair stalled a sine part.
.options klu chgtol=1e-13

* A 50 ps step limit carries the latch through its regeneration at the strobe,
* where 0.2 ns stopped ff_hot seed 22 and 0.1 ns tt seed 15 with 'timestep too small'.
.tran 20p {first_frame+(settling_frames+frames)*frame} 0 0.05n uic

.control
set num_threads=1
save dout vdd strobe xdut.topp xdut.topn xdut.first1p xdut.first1n xdut.second2p xdut.second2n xdut.out2p xdut.out2n

* search the input that flips the coarse decision, one frame a step
* One transient carries the whole search. It stops after each coarse decision, and the input moves
* while the arrays sit on their references, so the next tracking window takes it as the converter would.
* Stage 2's output at the strobe's clock edge is linear in the input, and the latch flips where it
* crosses a level of its own. Each decision brackets that level between outputs that were measured,
* so the bracket is right even in a frame that has not settled. The first two frames, at 0 V and a
* quarter window towards the threshold, give the gain, and every later frame aims at the middle of
* the bracket. Six frames leave a bracket of about 156 uV at the input (4% of the row's 4 mV), as
* eight halvings of the window once did.
echo offset: reset and $&settling_time frames before the search
let stop_time = first_frame_time + settling_time * frame_time + period_time + 2e-9
stop when time > $&stop_time
run
let window = 0.005
let step = window / 2
let probe = 0
let have_low = 0
let have_high = 0
let low_output = 0
let high_output = 0
let low_input = -window
let high_input = window
let slope = 0
let beyond = 0
let index = 0
while index lt frame_count
  let shown = index + 1
  echo offset: frame $&shown of $&frame_count at $&probe V
  if index gt 0
    let stop_time = first_frame_time + (settling_time + index) * frame_time + period_time + 2e-9
    delete all
    stop when time > $&stop_time
    resume
  end
  let edge = first_frame_time + (settling_time + index) * frame_time + duty_value * period_time
  let output = v(xdut.out2p) - v(xdut.out2n)
  meas tran stage_output find output at=$&edge
  let last = length(v(dout)) - 1
  let above = v(dout)[last] gt v(vdd)[last] / 2

  * bracket the latch's level
  if above
    let have_high = 1
    let high_output = stage_output
    let high_input = probe
  else
    let have_low = 1
    let low_output = stage_output
    let low_input = probe
  end
  if index eq 0
    let first_input = probe
    let first_output = stage_output
  end
  if index eq 1
    let second_input = probe
    let slope = (stage_output - first_output) / (probe - first_input)
  end
  let last_input = probe
  let last_output = stage_output

  * aim the next frame
  if have_low and have_high and index gt 0
    let target = (low_output + high_output) / 2
    let next = probe + (target - stage_output) / slope
    if next le low_input or next ge high_input
      let next = (low_input + high_input) / 2
    end
  else
    if above
      let next = probe - step
    else
      let next = probe + step
    end
    if next lt -window or next gt window
      let beyond = 1
      let next = probe
    end
  end
  let probe = next
  let plus = vcm_value + probe / 2
  let minus = vcm_value - probe / 2
  alter vsourcep dc = $&plus
  alter vsourcen dc = $&minus
  let index = index + 1
end

* take the threshold from the last frame, moved along the gain to the bracket's middle
if have_low and have_high
  let target = (low_output + high_output) / 2
  let offset_mv = (last_input + (target - last_output) / slope) * 1000
  let bracket_uv = (high_output - low_output) / slope * 1e6
  print offset_mv bracket_uv
else
  let offset_mv = last_input * 1000
  print offset_mv
end
if beyond
  echo offset: threshold beyond the window of $&window V either side
end

* take the gains from the first two frames, at the strobe's clock edge
echo offset: gains from the first two frames
let edge_first = first_frame_time + settling_time * frame_time + duty_value * period_time
let edge_second = edge_first + frame_time
let step_input = second_input - first_input
let top = v(xdut.topn) - v(xdut.topp)
let first = v(xdut.first1p) - v(xdut.first1n)
let second = v(xdut.second2p) - v(xdut.second2n)
let output = v(xdut.out2p) - v(xdut.out2n)
meas tran top_first find top at=$&edge_first
meas tran top_second find top at=$&edge_second
meas tran first_first find first at=$&edge_first
meas tran first_second find first at=$&edge_second
meas tran second_first find second at=$&edge_first
meas tran second_second find second at=$&edge_second
meas tran output_first find output at=$&edge_first
meas tran output_second find output at=$&edge_second
let alpha = (top_second - top_first) / step_input
let a1 = (first_second - first_first) / (top_second - top_first)
let beta2 = (second_second - second_first) / (first_second - first_first)
let a2 = (output_second - output_first) / (second_second - second_first)
let gain = alpha * a1 * beta2 * a2
print alpha a1 beta2 a2 gain
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

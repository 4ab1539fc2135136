* espsub sampling instant under a moving input
.include ../spice/comparator_slice.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/phase_driver.spice
.include slice_frame.inc

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

* ramp of the -1 dBFS 4.9 MHz tone's slew, 13.7 mV/ns differential, linear over 10 ns around the sampling sequence
.param slope=13.7e6 ramp_time=10n ramp_start={-9n}
.param span={slope*ramp_time}

* frame times and levels for the control section
.csparam first_frame_time={first_frame}
.csparam frame_time={frame}
.csparam period_time={period}
.csparam duty_value={duty}
.csparam vcm_value={vcm}
.csparam slope_value={slope}
.csparam ramp_middle={ramp_start+ramp_time/2}

* input through 200 ohm: a level that the search moves, and the ramp in every frame
* The ramp falls back while the arrays sit on their references, so tracking starts from its bottom.
vsourcep levelp 0 dc {vcm}
vsourcen leveln 0 dc {vcm}
vrampp sourcep levelp pulse({-span/4} {span/4} {first_frame+ramp_start} {ramp_time} 2n 13n {frame})
vrampn sourcen leveln pulse({span/4} {-span/4} {first_frame+ramp_start} {ramp_time} 2n 13n {frame})
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* middle slice, fine references at their code-32 taps
xdut vinp vinn tap4 tap4 tap4 tap5 tap4 tap3 sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 0 vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

.tran 20p {first_frame+8*frame} 0 0.2n uic

.control
set num_threads=1
save dout vdd az2 az2_b

* bisect the level that flips the coarse decision, first with the ramp, then without it
* The window of 80 mV spans 5.8 ns of the ramp around its middle, and eight halvings leave 0.31 mV,
* which is 23 ps of lag.
set slope_set = "$&slope_value"
foreach case ramp still
  if $case eq still
    alterparam slope = 0
    reset
  end
  set low = -0.04
  set high = 0.04
  set middle = 0
  set index = 0
  while $index lt 8
    let shown = $index + 1
    echo sampling_ramp: $case frame $&shown of 8 at $middle V
    let stop_time = first_frame_time + $index * frame_time + period_time + 2e-9
    delete all
    stop when time > $&stop_time
    if $index eq 0
      run
    else
      resume
    end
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
  delete all
  if $case eq ramp
    set moving = $middle

    * measure the az2 edge of the last frame, where az2_b rises as the switch opens
    let supply_half = v(vdd) / 2
    let az2_level = v(az2_b) - supply_half
    let frame_start = first_frame_time + 7 * frame_time
    let search_from = frame_start - period_time
    meas tran az2_edge when az2_level=0 rise=1 td=$&search_from
    let az2_edge_ns = (az2_edge - frame_start) * 1e9
  else
    set still = $middle
  end
end

* the ramp crosses its middle at ramp_middle from the frame start, where its own offset is zero
let ramp_zero_ns = ramp_middle * 1e9
let sampled_ns = ramp_zero_ns + ($still - $moving) / $slope_set * 1e9
let sampling_lag_ns = sampled_ns - az2_edge_ns
let moving_mv = $moving * 1000
let still_mv = $still * 1000
print moving_mv still_mv az2_edge_ns sampled_ns sampling_lag_ns
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

* espsub aperture delay under a moving input
.include ../spice/comparator_slice.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/phase_driver.spice
.include slice_frame.inc
.include aperture.inc

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8

* Ramp in every frame, linear over 10 ns around the sampling sequence
* It falls back while the arrays sit on their references, so tracking starts from its bottom.
.param ramp_start=-9n ramp_time=10n
.param ramp_middle={ramp_start+ramp_time/2}

* frame times and levels for the control section
.csparam first_frame_time={first_frame}
.csparam frame_time={frame}
.csparam period_time={period}
.csparam duty_value={duty}
.csparam vcm_value={vcm}
.csparam ramp_middle_time={ramp_middle}
.csparam aperture_stated={aperture_delay}

* input through 200 ohm: a level that the search moves, plus the slope times a unit ramp in ns
* vslope holds the differential slope in V/ns.
vsourcep levelp 0 dc {vcm}
vsourcen leveln 0 dc {vcm}
vslope slope 0 dc 0
vunit unitramp 0 pulse({-ramp_time/2/1n} {ramp_time/2/1n} {first_frame+ramp_start} {ramp_time} 2n 13n {frame})
brampp sourcep levelp v=v(slope)*v(unitramp)/2
brampn sourcen leveln v=-v(slope)*v(unitramp)/2
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* slices 4 and 1 under test, fine references at their code-32 taps
xslice4 vinp vinn tap4 tap4 tap5 tap4 tap4 tap4 tap3 tap4 tap4 tap4 sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout4 vdd 0 comparator_slice
xslice1 vinp vinn tap1 tap7 tap4 tap4 tap5 tap4 tap4 tap4 tap3 tap4 sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout1 vdd 0 comparator_slice
cdout4 dout4 0 20f
cdout1 dout1 0 20f

* arrays of the other five slices on the input, with their own taps and presets wired
* Their stage 1, autozeroing while the input is tracked, holds each top plate; a source at the
* common mode stands in for it, so the input sees each array's whole charge.
vloadtop loadtop 0 dc {vcm}
xarray2p loadtop vinp tap2 tap4 tap5 tap4 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray2n loadtop vinn tap6 tap4 tap3 tap4 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray3p loadtop vinp tap3 tap4 tap5 tap5 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray3n loadtop vinn tap5 tap4 tap3 tap3 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray5p loadtop vinp tap5 tap5 tap4 tap5 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray5n loadtop vinn tap3 tap3 tap4 tap3 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray6p loadtop vinp tap6 tap5 tap5 tap4 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray6n loadtop vinn tap2 tap3 tap3 tap4 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray7p loadtop vinp tap7 tap5 tap5 tap5 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array
xarray7n loadtop vinn tap1 tap3 tap3 tap3 tap4 sample sample_b coarse coarse_b fine fine_b vdd 0 cap_array

.tran 20p {first_frame+64*frame} 0 0.2n uic

.control
set num_threads=1
save vdd clk strobe xslice4.out2p xslice4.out2n xslice1.out2p xslice1.out2n

* find each threshold from stage 2's output at the coarse strobe, one frame a step
* Near its threshold stage 2 follows the input linearly, so each frame gives a Newton step on the
* level, with the gain from the frames of the same case. A case ends at the frame whose step is
* under 0.5 mV, which leaves the threshold within about 0.03 mV. Each ramp starts from the instant
* of the one before it. The input moves while the arrays sit on their references, so the next
* tracking window takes it as the converter would.
let frame_count = 0
let gain = 0
let still = 0
let instants = vector(8) * 0
let ramp_count = 0
let expected = duty_value * period_time - period_time + aperture_stated

* leave the first frame after reset out
echo sampling_ramp: one frame after reset
let stop_time = first_frame_time + duty_value * period_time + 2.5e-9
stop when time > $&stop_time
run
let frame_count = 1

foreach slice 4 1
  let threshold = ($slice - 4) * 0.125
  let weight = ($slice - 1) / 3
  let settling = 1
  if $slice eq 1
    let settling = 2
  end
  foreach slope 0 13.7e-3 -13.7e-3 6.85e-3 -6.85e-3
    let ramp = $slope
    if ramp eq 0
      let level = threshold
    else
      let level = still - ramp * (expected - ramp_middle_time) * 1e9
    end
    let step = 0
    let done = 0
    while done eq 0
      let plus = vcm_value + level / 2
      let minus = vcm_value - level / 2
      alter vsourcep dc = $&plus
      alter vsourcen dc = $&minus
      alter vslope dc = $&ramp
      let frame_start = first_frame_time + frame_count * frame_time
      let stop_time = frame_start + duty_value * period_time + 2.5e-9
      let shown = frame_count + 1
      echo sampling_ramp: slice $slice slope $slope V/ns frame $&shown level $&level V
      delete all
      stop when time > $&stop_time
      resume
      let frame_count = frame_count + 1

      * read stage 2's output where the strobe crosses half the supply
      let half = v(vdd)[length(v(vdd)) - 1] / 2
      let strobe_level = v(strobe) - half
      meas tran strobe_rise when strobe_level=0 rise=1 td=$&frame_start
      if strobe_rise lt frame_start
        echo error: no coarse strobe in frame $&shown
        quit 1
      end
      let stage2 = weight * (v(xslice4.out2p) - v(xslice4.out2n)) + (1 - weight) * (v(xslice1.out2p) - v(xslice1.out2n))
      meas tran output find stage2 at=$&strobe_rise

      * The first frame at slice 1's threshold follows a 375 mV step of the input, so it is repeated.
      if settling gt 1
        let settling = 1
      else
        if step gt 0
          if abs(level - previous_level) gt 1e-4
            let gain = (output - previous_output) / (level - previous_level)
          end
        end
        let previous_level = level
        let previous_output = output
        let step = step + 1
        if gain eq 0
          let level = level + 0.002
        else
          if abs(gain) lt 1
            echo error: stage 2 gain $&gain at the strobe is too small to find a threshold
            quit 1
          end
          let correction = output / gain
          if abs(correction) lt 0.5e-3
            let done = 1
          else
            let level = level - correction
          end
        end
        if done eq 0
          if step ge 6
            echo error: slice $slice slope $slope V/ns did not settle within 6 frames
            quit 1
          end
        end
      end
    end
    let found = previous_level - correction
    if ramp eq 0
      let still = found
    else
      let expected = ramp_middle_time + (still - found) / ramp * 1e-9
      let instants[$&ramp_count] = expected
      let ramp_count = ramp_count + 1
    end
  end
end

if ramp_count ne 8
  echo error: $&ramp_count ramps of 8 were measured
  quit 1
end

* falling clock edge at the clk pin that ends tracking, from the start of the last frame
let half = v(vdd)[length(v(vdd)) - 1] / 2
let clock_level = v(clk) - half
let last_start = first_frame_time + (frame_count - 1) * frame_time
let search_from = last_start - period_time
meas tran clock_fall when clock_level=0 fall=1 td=$&search_from
let clock_fall_ns = (clock_fall - last_start) * 1e9

* aperture delay of each ramp, slices 4 then 1, 13.7, -13.7, 6.85 and -6.85 mV/ns
let delays_ns = instants * 1e9 - clock_fall_ns
let aperture_delay_ns = mean(delays_ns)
let sampling_spread_ns = vecmax(delays_ns) - vecmin(delays_ns)
let stated_ns = aperture_stated * 1e9
let early_ns = vecmin(delays_ns) - stated_ns
let late_ns = vecmax(delays_ns) - stated_ns
if abs(early_ns) gt abs(late_ns)
  let sampling_lag_ns = early_ns
else
  let sampling_lag_ns = late_ns
end
print delays_ns
print clock_fall_ns stated_ns aperture_delay_ns sampling_spread_ns sampling_lag_ns
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

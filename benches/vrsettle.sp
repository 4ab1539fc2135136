* Fine reference settling with the fourteen arrays switching

.include ../spice/ladder.spice
.include ../spice/tap_mux.spice
.include ../spice/cap_array.spice
.include ../spice/phase_driver.spice

.param period={1/fclk} lsb={2*(vrefp-vrefn)/64}
.param duty=0.5 control_delay=1.72n

* frame times
* The first frame keeps code 6 (the arrays' own kick). Each later frame steps the select from one end
* of the string to a segment, so every bus lands on every tap from the farthest tap above and below
* it, and the select goes back to an end once the fine strobe has ended. The last frame steps from
* code 0 to code 7 and holds the reference window open, so the buses and plates reach their final
* values with the arrays on them.
.param first_edge=6n frame={4*period}
.param kick_edge={first_edge+3*period} steps=14 step_edge={kick_edge+steps*frame}
.param back={1.6*period} stop={step_edge+1.9*period}

* supplies and references from 0 V
vsupply supply 0 pwl(0 0 2n {vdd})
rsupply supply vdd 0.5
vrefhi refhi 0 pwl(0 0 2n {vrefp})
rrefhi refhi vrefp 2
vreflo reflo 0 pwl(0 0 2n {vrefn})
rreflo reflo vrefn 2
vcommon common_source 0 pwl(0 0 2n {vcm})
rcommon common_source common 10

* clock through 50 ohm
vclock clock_source 0 pulse(0 {vdd} {first_edge} 100p 100p {duty*period-100p} {period})
rclock clock_source clk 50

* control enables at the routed control's delay after each rising edge
* Tracking runs from the ramp. In the last frame tracking stays off and the reference window open.
.param state1={kick_edge-period+control_delay} hold={step_edge+control_delay}
vtrackpulse track_pulse 0 pulse({vdd} 0 {state1-period} 100p 100p {3*period-100p} {frame})
vreferencepulse reference_pulse 0 pulse(0 {vdd} {state1} 100p 100p {2*period-100p} {frame})
btrack track_source 0 v={time < hold ? v(track_pulse) : 0}
breference reference_source 0 v={time < hold ? v(reference_pulse) : vdd}
vcoarse coarse_source 0 pulse(0 {vdd} {state1} 100p 100p {period-100p} {frame})
vfine fine_source 0 pulse(0 {vdd} {state1+period} 100p 100p {period-100p} {frame})
rtrack track_source enable_track 50
rcoarse coarse_source enable_coarse 50
rfine fine_source enable_fine 50
rreference reference_source enable_reference 50

* tap select: code 6, then from an end to each segment at the routed delay, and back to an end
vsel0 sel0_source 0 pwl(0 0
+ {kick_edge+1*frame+control_delay} 0 {kick_edge+1*frame+control_delay+100p} {vdd}
+ {kick_edge+1*frame+back} {vdd} {kick_edge+1*frame+back+100p} 0 {kick_edge+2*frame+back} 0
+ {kick_edge+2*frame+back+100p} {vdd} {kick_edge+3*frame+control_delay} {vdd}
+ {kick_edge+3*frame+control_delay+100p} 0 {kick_edge+4*frame+back} 0
+ {kick_edge+4*frame+back+100p} {vdd} {kick_edge+5*frame+control_delay} {vdd}
+ {kick_edge+5*frame+control_delay+100p} 0 {kick_edge+6*frame+back} 0
+ {kick_edge+6*frame+back+100p} {vdd} {kick_edge+7*frame+control_delay} {vdd}
+ {kick_edge+7*frame+control_delay+100p} 0 {kick_edge+8*frame+back} 0
+ {kick_edge+8*frame+back+100p} {vdd} {kick_edge+9*frame+control_delay} {vdd}
+ {kick_edge+9*frame+control_delay+100p} 0 {kick_edge+10*frame+back} 0
+ {kick_edge+10*frame+back+100p} {vdd} {kick_edge+11*frame+control_delay} {vdd}
+ {kick_edge+11*frame+control_delay+100p} 0 {kick_edge+12*frame+back} 0
+ {kick_edge+12*frame+back+100p} {vdd} {kick_edge+13*frame+control_delay} {vdd}
+ {kick_edge+13*frame+control_delay+100p} 0 {kick_edge+13*frame+back} 0
+ {kick_edge+13*frame+back+100p} {vdd} {kick_edge+14*frame+control_delay} {vdd}
+ {kick_edge+14*frame+control_delay+100p} 0)
vsel1 sel1_source 0 pwl(0 0
+ {kick_edge+2*frame+control_delay} 0 {kick_edge+2*frame+control_delay+100p} {vdd}
+ {kick_edge+2*frame+back} {vdd} {kick_edge+2*frame+back+100p} 0
+ {kick_edge+13*frame+control_delay} 0 {kick_edge+13*frame+control_delay+100p} {vdd}
+ {kick_edge+13*frame+back} {vdd} {kick_edge+13*frame+back+100p} 0)
vsel2 sel2_source 0 pwl(0 0
+ {kick_edge+4*frame+control_delay} 0 {kick_edge+4*frame+control_delay+100p} {vdd}
+ {kick_edge+4*frame+back} {vdd} {kick_edge+4*frame+back+100p} 0
+ {kick_edge+11*frame+control_delay} 0 {kick_edge+11*frame+control_delay+100p} {vdd}
+ {kick_edge+11*frame+back} {vdd} {kick_edge+11*frame+back+100p} 0)
vsel3 sel3_source 0 pwl(0 0
+ {kick_edge+6*frame+control_delay} 0 {kick_edge+6*frame+control_delay+100p} {vdd}
+ {kick_edge+6*frame+back} {vdd} {kick_edge+6*frame+back+100p} 0
+ {kick_edge+9*frame+control_delay} 0 {kick_edge+9*frame+control_delay+100p} {vdd}
+ {kick_edge+9*frame+back} {vdd} {kick_edge+9*frame+back+100p} 0)
vsel4 sel4_source 0 pwl(0 0
+ {kick_edge+7*frame+control_delay} 0 {kick_edge+7*frame+control_delay+100p} {vdd}
+ {kick_edge+7*frame+back} {vdd} {kick_edge+7*frame+back+100p} 0
+ {kick_edge+8*frame+control_delay} 0 {kick_edge+8*frame+control_delay+100p} {vdd}
+ {kick_edge+8*frame+back} {vdd} {kick_edge+8*frame+back+100p} 0)
vsel5 sel5_source 0 pwl(0 0
+ {kick_edge+5*frame+control_delay} 0 {kick_edge+5*frame+control_delay+100p} {vdd}
+ {kick_edge+5*frame+back} {vdd} {kick_edge+5*frame+back+100p} 0
+ {kick_edge+10*frame+control_delay} 0 {kick_edge+10*frame+control_delay+100p} {vdd}
+ {kick_edge+10*frame+back} {vdd} {kick_edge+10*frame+back+100p} 0)
vsel6 sel6_source 0 pwl(0 {vdd}
+ {kick_edge+0*frame+back} {vdd} {kick_edge+0*frame+back+100p} 0
+ {kick_edge+3*frame+control_delay} 0 {kick_edge+3*frame+control_delay+100p} {vdd}
+ {kick_edge+3*frame+back} {vdd} {kick_edge+3*frame+back+100p} 0
+ {kick_edge+12*frame+control_delay} 0 {kick_edge+12*frame+control_delay+100p} {vdd}
+ {kick_edge+12*frame+back} {vdd} {kick_edge+12*frame+back+100p} 0)
vsel7 sel7_source 0 pwl(0 0
+ {kick_edge+0*frame+back} 0 {kick_edge+0*frame+back+100p} {vdd}
+ {kick_edge+1*frame+control_delay} {vdd} {kick_edge+1*frame+control_delay+100p} 0
+ {kick_edge+1*frame+back} 0 {kick_edge+1*frame+back+100p} {vdd}
+ {kick_edge+2*frame+control_delay} {vdd} {kick_edge+2*frame+control_delay+100p} 0
+ {kick_edge+3*frame+back} 0 {kick_edge+3*frame+back+100p} {vdd}
+ {kick_edge+4*frame+control_delay} {vdd} {kick_edge+4*frame+control_delay+100p} 0
+ {kick_edge+5*frame+back} 0 {kick_edge+5*frame+back+100p} {vdd}
+ {kick_edge+6*frame+control_delay} {vdd} {kick_edge+6*frame+control_delay+100p} 0
+ {kick_edge+7*frame+back} 0 {kick_edge+7*frame+back+100p} {vdd}
+ {kick_edge+8*frame+control_delay} {vdd} {kick_edge+8*frame+control_delay+100p} 0
+ {kick_edge+9*frame+back} 0 {kick_edge+9*frame+back+100p} {vdd}
+ {kick_edge+10*frame+control_delay} {vdd} {kick_edge+10*frame+control_delay+100p} 0
+ {kick_edge+11*frame+back} 0 {kick_edge+11*frame+back+100p} {vdd}
+ {kick_edge+12*frame+control_delay} {vdd} {kick_edge+12*frame+control_delay+100p} 0
+ {kick_edge+14*frame+control_delay} 0 {kick_edge+14*frame+control_delay+100p} {vdd})
rsel0 sel0_source sel0 50
rsel1 sel1_source sel1 50
rsel2 sel2_source sel2 50
rsel3 sel3_source sel3 50
rsel4 sel4_source sel4 50
rsel5 sel5_source sel5 50
rsel6 sel6_source sel6 50
rsel7 sel7_source sel7 50

* input through 200 ohm, code 48 for the first frame and the middle of the target segment after it
.param input_move={kick_edge+1.7*period}
esourcep sourcep common signal 0 0.5
esourcen sourcen common signal 0 -0.5
vsignal signal 0 pwl(0 {(48.5-32)*lsb}
+ {input_move+0*frame} {(48.5-32)*lsb} {input_move+0*frame+1n} {(4.5-32)*lsb}
+ {input_move+1*frame} {(4.5-32)*lsb} {input_move+1*frame+1n} {(12.5-32)*lsb}
+ {input_move+2*frame} {(12.5-32)*lsb} {input_move+2*frame+1n} {(52.5-32)*lsb}
+ {input_move+3*frame} {(52.5-32)*lsb} {input_move+3*frame+1n} {(20.5-32)*lsb}
+ {input_move+4*frame} {(20.5-32)*lsb} {input_move+4*frame+1n} {(44.5-32)*lsb}
+ {input_move+5*frame} {(44.5-32)*lsb} {input_move+5*frame+1n} {(28.5-32)*lsb}
+ {input_move+6*frame} {(28.5-32)*lsb} {input_move+6*frame+1n} {(36.5-32)*lsb}
+ {input_move+7*frame} {(36.5-32)*lsb} {input_move+7*frame+1n} {(36.5-32)*lsb}
+ {input_move+8*frame} {(36.5-32)*lsb} {input_move+8*frame+1n} {(28.5-32)*lsb}
+ {input_move+9*frame} {(28.5-32)*lsb} {input_move+9*frame+1n} {(44.5-32)*lsb}
+ {input_move+10*frame} {(44.5-32)*lsb} {input_move+10*frame+1n} {(20.5-32)*lsb}
+ {input_move+11*frame} {(20.5-32)*lsb} {input_move+11*frame+1n} {(52.5-32)*lsb}
+ {input_move+12*frame} {(52.5-32)*lsb} {input_move+12*frame+1n} {(12.5-32)*lsb}
+ {input_move+13*frame} {(12.5-32)*lsb} {input_move+13*frame+1n} {(60.5-32)*lsb})
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* string, mux and phase driver
xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder
xmux vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vrefp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ vr1p vr2p vr1n vr2n vdd 0 tap_mux
xphase clk clk_buf enable_track enable_coarse enable_fine enable_reference
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd 0 phase_driver

* fourteen arrays, slice k on taps k and 8-k with preset k wired
.subckt settle_slice vinp vinn tapp tapn reference4p reference2p reference1p vr1p reference4n reference2n reference1n
+ vr1n sample sample_b coarse coarse_b fine fine_b az1 az1_b common topp topn vdd
xarrayp topp vinp tapp reference4p reference2p reference1p vr1p sample sample_b coarse coarse_b fine fine_b
+ vdd 0 cap_array
xarrayn topn vinn tapn reference4n reference2n reference1n vr1n sample sample_b coarse coarse_b fine fine_b
+ vdd 0 cap_array
* stage 1's input, about 55 fF for alpha near 0.6, and its autozero switch
xloadp topp 0 cap_cmim w=6u l=6u
xloadn topn 0 cap_cmim w=6u l=6u
xazpn topp az1 common 0 sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xazpp topp az1_b common vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaznn topn az1 common 0 sg13_lv_nmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xaznp topn az1_b common vdd sg13_lv_pmos w=1u l=0.25u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends settle_slice

xslice1 vinp vinn tap1 tap7 vr1p vr1p vr2p vr1p vr1n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top1p top1n vdd settle_slice
xslice2 vinp vinn tap2 tap6 vr1p vr2p vr1p vr1p vr1n vr2n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top2p top2n vdd settle_slice
xslice3 vinp vinn tap3 tap5 vr1p vr2p vr2p vr1p vr1n vr2n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top3p top3n vdd settle_slice
xslice4 vinp vinn tap4 tap4 vr2p vr1p vr1p vr1p vr2n vr1n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top4p top4n vdd settle_slice
xslice5 vinp vinn tap5 tap3 vr2p vr1p vr2p vr1p vr2n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top5p top5n vdd settle_slice
xslice6 vinp vinn tap6 tap2 vr2p vr2p vr1p vr1p vr2n vr2n vr1n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top6p top6n vdd settle_slice
xslice7 vinp vinn tap7 tap1 vr2p vr2p vr2p vr1p vr2n vr2n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b common top7p top7n vdd settle_slice

* wiring along the row, as the top level estimates it
* Each vr bus also carries about 38 fF of wiring inside each drawn slice (extracted).
cwirevr1p vr1p 0 330f
cwirevr2p vr2p 0 330f
cwirevr1n vr1n 0 330f
cwirevr2n vr2n 0 330f
cwiresample sample 0 60f
cwiresample_b sample_b 0 60f
cwirecoarse coarse 0 60f
cwirecoarse_b coarse_b 0 60f
cwirefine fine 0 60f
cwirefine_b fine_b 0 60f
cwireaz1 az1 0 60f
cwireaz1_b az1_b 0 60f
cwiretap1 tap1 0 20f
cwiretap2 tap2 0 20f
cwiretap3 tap3 0 20f
cwiretap4 tap4 0 20f
cwiretap5 tap5 0 20f
cwiretap6 tap6 0 20f
cwiretap7 tap7 0 20f

* the lines that only the preamplifiers and latches load
caz2 az2 0 200f
caz2b az2_b 0 200f
cequalise equalise 0 200f
cequaliseb equalise_b 0 200f
cstrobe strobe 0 350f
cclock clk_buf 0 20f

.csparam kick_time={kick_edge}
.csparam step_time={step_edge}
.csparam period_time={period}
.csparam stop_time={stop}
.csparam vdd_value={vdd}

.control
set num_threads=1
save clk fine equalise vrefn vrefp vr1p vr2p vr1n vr2n tap1 tap2 tap3 tap4 tap5 tap6 tap7
+ top1p top1n top2p top2n top3p top3n top4p top4n top5p top5n top6p top6n top7p top7n
echo "vrsettle: supply ramp, code 6 kept, then fourteen steps from an end of the string"
tran 10p $&stop_time 0 50p uic

let half = 0.5 * $&vdd_value
let kick_final = kick_time + 1.45 * period_time
let step_final = step_time + 1.85 * period_time

* fine close and equalise opening in each frame
meas tran kick_fine when v(fine)=$&half rise=1 td=$&kick_time
meas tran kick_open when v(equalise)=$&half fall=1 td=$&kick_time
meas tran step_fine when v(fine)=$&half rise=1 td=$&step_time
meas tran step_open when v(equalise)=$&half fall=1 td=$&step_time
let kick_fine_ns = (kick_fine - kick_time) * 1e9
let step_fine_ns = (step_fine - step_time) * 1e9
print kick_fine_ns step_fine_ns

* Time constant of each bus from the last times its error falls through two levels
* The kick is timed from 2 mV to 0.5 mV, the step from 8 mV to 0.5 mV. A bus that never leaves the
* upper level prints 0, and one that is still outside the lower level at the end prints -1.
let step_eighteen = step_time + period_time - 2n
foreach bus vr1p vr2p vr1n vr2n tap1 tap2 tap6 tap7
  meas tran final_a find v($bus) at=$&kick_final
  meas tran open_a find v($bus) at=$&kick_open
  meas tran final_b find v($bus) at=$&step_final
  meas tran late_b find v($bus) at=$&step_eighteen
  let kick_error = abs(v($bus) - final_a)
  let step_error = abs(v($bus) - final_b)
  let kick_high = -1
  let kick_low = -1
  let step_high = -1
  let step_low = -1
  meas tran kick_high when kick_error=2m fall=last from=$&kick_fine to=$&kick_final
  meas tran kick_low when kick_error=0.5m fall=last from=$&kick_fine to=$&kick_final
  meas tran step_high when step_error=8m fall=last from=$&step_fine to=$&step_final
  meas tran step_low when step_error=0.5m fall=last from=$&step_fine to=$&step_final
  let kick_tau_ns = 0
  let step_tau_ns = 0
  if kick_high > 0
    let kick_tau_ns = (kick_low - kick_high) / ln(4) * 1e9
  end
  if kick_low < 0
    let kick_tau_ns = -1
  end
  if step_high > 0
    let step_tau_ns = (step_low - step_high) / ln(16) * 1e9
  end
  if step_low < 0
    let step_tau_ns = -1
  end
  let kick_open_mv = (open_a - final_a) * 1e3
  let step_eighteen_mv = (late_b - final_b) * 1e3
  echo kick_tau_{$bus}_ns = $&kick_tau_ns
  echo kick_open_{$bus}_mv = $&kick_open_mv
  echo step_tau_{$bus}_ns = $&step_tau_ns
  echo step_eighteen_{$bus}_mv = $&step_eighteen_mv
end

* Error of each bus against its target tap at equalise opening and 2 ns before the fine strobe
* The target is the tap as it sits 0.5 ns before the frame's tracking ends, when the string is quiet.
set froms = ( 7 7 0 7 0 7 0 7 0 7 0 7 0 0 )
set tos = ( 0 1 6 2 5 3 4 4 3 5 2 6 1 7 )
* vr1p is tap c, vr2p tap c+1, vr1n tap 8-c and vr2n tap 7-c for segment c
set signs = ( 1 1 -1 -1 )
set offsets = ( 0 1 8 7 )
let worst_open = vector(4) * 0
let worst_late = vector(4) * 0
let index = 1
foreach to $tos
  set from = $froms[$&index]
  let edge = kick_time + index * 4 * period_time
  let quiet = edge - 1.5 * period_time - 0.5n
  let late = edge + period_time - 2n
  meas tran opening when v(equalise)=$&half fall=1 td=$&edge
  let position = 1
  foreach bus vr1p vr2p vr1n vr2n
    let tap = $signs[$&position] * $to + $offsets[$&position]
    let slot = position - 1
    let position = position + 1
    set node = tap$&tap
    if tap eq 0
      set node = vrefn
    end
    if tap eq 8
      set node = vrefp
    end
    meas tran target find v($node) at=$&quiet
    meas tran bus_open find v($bus) at=$&opening
    meas tran bus_late find v($bus) at=$&late
    let open_mv = (bus_open - target) * 1e3
    let late_mv = (bus_late - target) * 1e3
    echo select_{$from}_to_{$to}_{$bus}_open_mv = $&open_mv
    echo select_{$from}_to_{$to}_{$bus}_late_mv = $&late_mv
    if abs(open_mv) gt abs(worst_open[slot])
      let worst_open[slot] = open_mv
    end
    if abs(late_mv) gt abs(worst_late[slot])
      let worst_late[slot] = late_mv
    end
  end
  let index = index + 1
end
let slot = 0
foreach bus vr1p vr2p vr1n vr2n
  let shown = worst_open[slot]
  echo select_open_{$bus}_mv = $&shown
  let shown = worst_late[slot]
  echo select_late_{$bus}_mv = $&shown
  let slot = slot + 1
end

* top plates against their final difference, worst slice
let kick_top_mv = 0
let step_top_mv = 0
foreach slice 1 2 3 4 5 6 7
  let difference = v(top{$slice}p) - v(top{$slice}n)
  meas tran final_a find difference at=$&kick_final
  meas tran open_a find difference at=$&kick_open
  meas tran final_b find difference at=$&step_final
  meas tran late_b find difference at=$&step_eighteen
  let kick_residue = abs(open_a - final_a) * 1e3
  let step_residue = abs(late_b - final_b) * 1e3
  echo kick_top{$slice}_mv = $&kick_residue
  echo step_top{$slice}_mv = $&step_residue
  if kick_residue > kick_top_mv
    let kick_top_mv = kick_residue
  end
  if step_residue > step_top_mv
    let step_top_mv = step_residue
  end
end
echo kick_top_mv = $&kick_top_mv
echo step_top_mv = $&step_top_mv

shell sh $ROOT/benches/cpu_time.sh
.endc

.end

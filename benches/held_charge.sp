* espsub held charge under full-scale overdrive
.include ../spice/comparator_slice.spice
.include ../spice/ladder.spice
.include ../spice/bias.spice
.include ../spice/phase_driver.spice
.include slice_frame.inc

* defaults for a hand run; signoff sets its own
.param vdd=1.2 vrefp=0.85 vrefn=0.35 vcm=0.6 fclk=1e8
.param segment={(vrefp-vrefn)/8}

* frame times and levels for the control section
.csparam first_frame_time={first_frame}
.csparam frame_time={frame}
.csparam period_time={period}
.csparam vcm_value={vcm}
.csparam vrefn_value={vrefn}
.csparam vrefp_value={vrefp}

* input through 200 ohm, at the code-0 fine threshold of -484.4 mV
vsourcep sourcep 0 dc {vcm-0.2421875}
vsourcen sourcen 0 dc {vcm+0.2421875}
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* coarse taps through the tap mux's 500 ohm, first at the code-0 ends so that the coarse step is quiet
vtapp tappsource 0 dc {vrefn}
vtapn tapnsource 0 dc {vrefp}
rtapp tappsource tapp 500
rtapn tapnsource tapn 500
ctapp tapp 0 300f
ctapn tapn 0 300f

* fine references for code 0 through 500 ohm
vvr1p vr1psource 0 dc {vrefn}
vvr2p vr2psource 0 dc {vrefn+segment}
vvr1n vr1nsource 0 dc {vrefp}
vvr2n vr2nsource 0 dc {vrefp-segment}
rvr1p vr1psource vr1p 500
rvr2p vr2psource vr2p 500
rvr1n vr1nsource vr1n 500
rvr2n vr2nsource vr2n 500
cvr1p vr1p 0 300f
cvr2p vr2p 0 300f
cvr1n vr1n 0 300f
cvr2n vr2n 0 300f

* slice with preset 1, so its fine threshold is one LSB above the bottom of the range
xdut vinp vinn tapp tapn vr1p vr1p vr2p vr1p vr1n vr1n vr2n vr1n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

* A 0.2 ns step limit stopped the model bench's 160 MHz run with 'timestep too small' at tt and
* ss_cold, so the limit is 0.1 ns.
.tran 20p {first_frame+16*frame} 0 0.1n uic

.control
set num_threads=1
save dout vdd xdut.first1p xdut.first1n xdut.out2p xdut.out2n

* bisect the fine threshold twice, one frame a step
* The first search keeps the coarse taps at the code-0 ends. The second puts them at the middle of
* the string, so stage 1 is driven 484 mV past its threshold for the whole coarse step and its
* outputs sit on the clamps while the top plates hold their charge.
* Each window is 10 mV wide, and eight halvings leave 39 uV.
set centre_level = -0.484375
set index = 0
set search = 1
while $search le 2
  set low = -0.005
  set high = 0.005
  set middle = 0
  set step = 0
  while $step lt 8
    let shown = $step + 1
    echo held_charge: search $search frame $&shown of 8 at $middle V from the threshold
    let stop_time = first_frame_time + $index * frame_time + 3 * period_time - 0.5e-9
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
    let applied = $centre_level + $middle
    let plus = vcm_value + applied / 2
    let minus = vcm_value - applied / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
    let next = $index + 1
    set index = "$&next"
    set step = "$&shown"
  end
  if $search eq 1
    set quiet = $middle
    let middle_tap = (vrefn_value + vrefp_value) / 2
    alter vtapp dc = $&middle_tap
    alter vtapn dc = $&middle_tap
    let applied = $centre_level
    let plus = vcm_value + applied / 2
    let minus = vcm_value - applied / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
  else
    set overdriven = $middle
  end
  let next = $search + 1
  set search = "$&next"
end

* find how close the clamped outputs come to vdd in the overdriven search
let overdrive_start = first_frame_time + 8 * frame_time
let stage1_top = (v(xdut.first1p) + v(xdut.first1n) + abs(v(xdut.first1p) - v(xdut.first1n))) / 2
let stage2_top = (v(xdut.out2p) + v(xdut.out2n) + abs(v(xdut.out2p) - v(xdut.out2n))) / 2
meas tran stage1_peak max stage1_top from=$&overdrive_start
meas tran stage2_peak max stage2_top from=$&overdrive_start
let last = length(v(vdd)) - 1
let highest = (stage1_peak + stage2_peak + abs(stage1_peak - stage2_peak)) / 2
let clamp_margin_v = v(vdd)[last] - highest

let quiet_mv = $quiet * 1000
let overdriven_mv = $overdriven * 1000
let held_charge_lsb = abs($overdriven - $quiet) / 0.015625
print quiet_mv overdriven_mv held_charge_lsb clamp_margin_v
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

* espsub comparator decision time and recovery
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
.csparam duty_value={duty}
.csparam vcm_value={vcm}
.csparam vdd_value={vdd}
.csparam vrefn_value={vrefn}
.csparam vrefp_value={vrefp}
.csparam segment_value={segment}

* input through 200 ohm, +3.9 mV in the first frame
vsourcep sourcep 0 dc {vcm+0.00195}
vsourcen sourcen 0 dc {vcm-0.00195}
rsourcep sourcep vinp 200
rsourcen sourcen vinn 200

* fine references as the tap mux would give them, through its 500 ohm, code 4 to start
vvr1p vr1psource 0 dc {vrefn+4*segment}
vvr2p vr2psource 0 dc {vrefn+5*segment}
vvr1n vr1nsource 0 dc {vrefp-4*segment}
vvr2n vr2nsource 0 dc {vrefp-5*segment}
rvr1p vr1psource vr1p 500
rvr2p vr2psource vr2p 500
rvr1n vr1nsource vr1n 500
rvr2n vr2nsource vr2n 500
cvr1p vr1p 0 300f
cvr2p vr2p 0 300f
cvr1n vr1n 0 300f
cvr2n vr2n 0 300f

* preset pins through 1 kohm, preset 0 to start
vpreset2 preset2source 0 dc 0
vpreset1 preset1source 0 dc 0
vpreset0 preset0source 0 dc 0
rpreset2 preset2source preset2 1k
rpreset1 preset1source preset1 1k
rpreset0 preset0source preset0 1k

* middle slice
xdut vinp vinn tap4 tap4 vr1p vr2p vr1n vr2n sample sample_b coarse coarse_b fine fine_b
+ az1 az1_b az2 az2_b equalise equalise_b strobe preset2 preset1 preset0 vbn vbp dout vdd 0 comparator_slice
cdout dout 0 20f

.tran 20p {first_frame+8*frame} 0 0.2n uic

.control
set num_threads=1
save clk dout vdd strobe xdut.xlatch.outp xdut.xlatch.outn

* frame plan after reset
* 1 and 2: 3.9 mV of each sign (a fine expectation of 2 means none). 3 and 4: full scale below, then 3.9 mV above, so tracking must
* recover from the previous conversion. 5 and 6: the same with the signs swapped. 7 and 8: full-scale
* coarse overdrive of one sign, then 3.9 mV of the other sign in the fine step.
set inputs = ( 0.0039 -0.0039 -0.5 0.0039 0.5 -0.0039 0.4805 -0.4805 )
set coarse_expected = ( 1 0 0 1 1 0 1 0 )
set codes = ( 4 4 4 4 4 4 7 0 )
set presets = ( 0 0 0 0 0 0 7 1 )
set fine_expected = ( 2 2 2 2 2 2 0 1 )

set coarse_errors = 0
set recovery_errors = 0
set index = 0
while $index lt 8
  let shown = $index + 1
  echo decision: frame $&shown of 8 at $inputs[$&shown] V
  let frame_start = first_frame_time + $index * frame_time

  * stop after the coarse decision and move the input for the next frame
  let stop_time = frame_start + period_time + 2e-9
  delete all
  stop when time > $&stop_time
  if $index eq 0
    run
  else
    resume
  end
  let last = length(v(dout)) - 1
  let coarse_bit = v(dout)[last] gt v(vdd)[last] / 2
  if coarse_bit ne $coarse_expected[$&shown]
    let errors = $coarse_errors + 1
    set coarse_errors = "$&errors"
    echo decision: frame $&shown coarse bit wrong
  end
  if $index lt 7
    let upcoming = $index + 2
    set level = $inputs[$&upcoming]
    let plus = vcm_value + $level / 2
    let minus = vcm_value - $level / 2
    alter vsourcep dc = $&plus
    alter vsourcen dc = $&minus
  end

  * stop after the fine decision and set the references and preset of the next frame
  let stop_time = frame_start + 3 * period_time - 0.5e-9
  delete all
  stop when time > $&stop_time
  resume
  if $fine_expected[$&shown] ne 2
    let last = length(v(dout)) - 1
    let fine_bit = v(dout)[last] gt v(vdd)[last] / 2
    if fine_bit ne $fine_expected[$&shown]
      let errors = $recovery_errors + 1
      set recovery_errors = "$&errors"
      echo decision: frame $&shown fine bit wrong
    end
  end
  if $index lt 7
    let upcoming = $index + 2
    set code = $codes[$&upcoming]
    set preset = $presets[$&upcoming]
    let vr1p_level = vrefn_value + $code * segment_value
    let vr2p_level = vrefn_value + ($code + 1) * segment_value
    let vr1n_level = vrefp_value - $code * segment_value
    let vr2n_level = vrefp_value - ($code + 1) * segment_value
    alter vvr1p dc = $&vr1p_level
    alter vvr2p dc = $&vr2p_level
    alter vvr1n dc = $&vr1n_level
    alter vvr2n dc = $&vr2n_level
    let bit2 = vdd_value * floor($preset / 4)
    let bit1 = vdd_value * (floor($preset / 2) - 2 * floor($preset / 4))
    let bit0 = vdd_value * ($preset - 2 * floor($preset / 2))
    alter vpreset2 dc = $&bit2
    alter vpreset1 dc = $&bit1
    alter vpreset0 dc = $&bit0
  end
  set index = "$&shown"
end
delete all
resume

* time from the strobe's clock edge to a 90% latch split in each 3.9 mV frame
* The clock's falling edge in state 1 is the reference, so the strobe's own gate delay is included.
let split = abs(v(xdut.xlatch.outp) - v(xdut.xlatch.outn))
let supply_half = v(vdd) / 2
let clock_level = v(clk) - supply_half
let strobe_level = v(strobe) - supply_half
set timed_frames = ( 1 2 4 6 )
set slowest = 0
set slowest_recovery = 0
foreach shown $timed_frames
  let frame_start = first_frame_time + ($shown - 1) * frame_time
  let clock_edge = frame_start + duty_value * period_time - 1e-9
  meas tran edge_time when clock_level=0 fall=1 td=$&clock_edge
  meas tran strobe_time when strobe_level=0 rise=1 td=$&clock_edge
  meas tran supply_now find v(vdd) at=$&edge_time
  let level = 0.9 * supply_now
  meas tran settled when split=$&level rise=1 td=$&edge_time
  let taken_ns = (settled - edge_time) * 1e9
  let strobe_delay_ns = (strobe_time - edge_time) * 1e9
  echo decision: frame $shown takes $&taken_ns ns from the clock edge, strobe delay $&strobe_delay_ns ns
  if $shown lt 3
    if taken_ns gt $slowest
      set slowest = "$&taken_ns"
    end
  else
    if taken_ns gt $slowest_recovery
      set slowest_recovery = "$&taken_ns"
    end
  end
end
let decision_ns = $slowest
let tracking_recovery_ns = $slowest_recovery
let coarse_errors = $coarse_errors
let recovery_errors = $recovery_errors
print decision_ns strobe_delay_ns tracking_recovery_ns coarse_errors recovery_errors

* write the latch waveforms for the datasheet
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(strobe) v(xdut.xlatch.outp) v(xdut.xlatch.outn)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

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

* each group's reference pin on vr1 or vr2 by the frame's preset, as the top level wires a slice
* A 1 ohm link stands for the wire and 1 Gohm for none. Preset 0 to start.
rlink4pvr1 reference4p vr1p 1
rlink4pvr2 reference4p vr2p 1g
rlink4nvr1 reference4n vr1n 1
rlink4nvr2 reference4n vr2n 1g
rlink2pvr1 reference2p vr1p 1
rlink2pvr2 reference2p vr2p 1g
rlink2nvr1 reference2n vr1n 1
rlink2nvr2 reference2n vr2n 1g
rlink1pvr1 reference1p vr1p 1
rlink1pvr2 reference1p vr2p 1g
rlink1nvr1 reference1n vr1n 1
rlink1nvr2 reference1n vr2n 1g

* middle slice
xdut vinp vinn tap4 tap4 reference4p reference2p reference1p vr1p reference4n reference2n reference1n vr1n
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vbn vbp dout vdd 0
+ comparator_slice
cdout dout 0 20f

* diode-load replicas, sized as in the slice, on a slow sweep of their source-gate voltage
* A load's current is read off its replica at the load's smallest source-gate voltage. A replica
* driven by the load's own voltage would add its charging current, tens of microamps at the kicks.
.param first_load_width=16u first_load_fingers=4 second_load_width=4u second_load_fingers=1 load_length=0.5u
.param sweep_low=0 sweep_high=0.8
vsweep sweep 0 pwl(0 {sweep_low} {first_frame+8*frame} {sweep_high})
esweep1 copy1 0 vol='v(vdd) - v(sweep)'
esweep2 copy2 0 vol='v(vdd) - v(sweep)'
vload1 replica1 copy1 0
vload2 replica2 copy2 0
xreplica1 replica1 replica1 vdd vdd sg13_lv_pmos w={first_load_width} l={load_length} ng={first_load_fingers}
+ as=0 ad=0 ps=0 pd=0
xreplica2 replica2 replica2 vdd vdd sg13_lv_pmos w={second_load_width} l={load_length} ng={second_load_fingers}
+ as=0 ad=0 ps=0 pd=0

.tran 20p {first_frame+8*frame} 0 0.2n uic

.control
set num_threads=1
save clk dout vdd strobe equalise xdut.xlatch.outp xdut.xlatch.outn xdut.out2p xdut.out2n
save sweep i(vload1) i(vload2) xdut.first1p xdut.first1n

* frame plan after reset
* 1 and 2: 3.9 mV of each sign (a fine expectation of 2 means none). 3 and 4: full scale below, then 3.9 mV above, so tracking must
* recover from the previous conversion. 5 and 6: the same with the signs swapped. 7 and 8: full-scale
* coarse overdrive of one sign, then 3.9 mV of the other sign in the fine step.
set inputs = ( 0.0039 -0.0039 -0.5 0.0039 0.5 -0.0039 0.4805 -0.4805 )
set coarse_expected = ( 1 0 0 1 1 0 1 0 )
set codes = ( 4 4 4 4 4 4 7 0 )
set presets = ( 0 0 0 0 0 0 7 1 )
set fine_expected = ( 2 2 2 2 2 2 0 1 )
* Frames 3 and 5 hold full scale through the fine step, so the slice decides nothing there.
set deciding = ( 1 1 0 1 0 1 1 1 )
set timed = ( 1 1 0 1 0 1 0 0 )

* frames run at each duty cycle
* The tracking frames 3 to 6 run at 50% only: tracking lasts a period at every duty cycle, from one
* falling edge to the next. The other duty cycles keep the decision and fine-step frames.
set whole_plan = ( 1 2 3 4 5 6 7 8 )
set short_plan = ( 1 2 7 8 )

* run every frame at each duty cycle
* Each duty cycle is one transient from the supply ramp, because alterparam takes effect at reset.
set duties = ( 0.45 0.55 0.5 )
set coarse_errors = 0
set recovery_errors = 0
set measure_errors = 0
set slowest = 0
set slowest_recovery = 0
set largest_kick = -1e3
set least_closed_load = 1e3
set least_open_load = 1e3
set least_output = 1e3
set least_recovered = 1e3
foreach duty $duties
  alterparam duty = $duty
  reset
  let duty_now = $duty
  if duty_now eq 0.5
    set plan = ( $whole_plan )
    set positions = ( 1 2 3 4 5 6 7 8 )
  else
    set plan = ( $short_plan )
    set positions = ( 1 2 3 4 )
  end
  set frame_count = $#plan
  set index = 0
  while $index lt $frame_count
    let position = $index + 1
    set shown = $plan[$&position]
    echo decision: duty $duty, frame $shown at $inputs[$shown] V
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
    if coarse_bit ne $coarse_expected[$shown]
      let errors = $coarse_errors + 1
      set coarse_errors = "$&errors"
      echo decision: duty $duty, frame $shown coarse bit wrong
    end
    let upcoming = $index + 2
    if upcoming le $frame_count
      set next = $plan[$&upcoming]
      set level = $inputs[$next]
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
    if $fine_expected[$shown] ne 2
      let last = length(v(dout)) - 1
      let fine_bit = v(dout)[last] gt v(vdd)[last] / 2
      if fine_bit ne $fine_expected[$shown]
        let errors = $recovery_errors + 1
        set recovery_errors = "$&errors"
        echo decision: duty $duty, frame $shown fine bit wrong
      end
    end
    if upcoming le $frame_count
      set code = $codes[$next]
      set preset = $presets[$next]
      let vr1p_level = vrefn_value + $code * segment_value
      let vr2p_level = vrefn_value + ($code + 1) * segment_value
      let vr1n_level = vrefp_value - $code * segment_value
      let vr2n_level = vrefp_value - ($code + 1) * segment_value
      alter vvr1p dc = $&vr1p_level
      alter vvr2p dc = $&vr2p_level
      alter vvr1n dc = $&vr1n_level
      alter vvr2n dc = $&vr2n_level
      let bits = vector(3)
      let bits[0] = $preset - 2 * floor($preset / 2)
      let bits[1] = floor($preset / 2) - 2 * floor($preset / 4)
      let bits[2] = floor($preset / 4)
      let bit_index = 0
      foreach group 1 2 4
        let to_vr2 = 1 + (1e9 - 1) * (1 - bits[bit_index])
        let to_vr1 = 1 + (1e9 - 1) * bits[bit_index]
        alter rlink{$group}pvr2 = $&to_vr2
        alter rlink{$group}nvr2 = $&to_vr2
        alter rlink{$group}pvr1 = $&to_vr1
        alter rlink{$group}nvr1 = $&to_vr1
        let bit_index = bit_index + 1
      end
    end
    set index = "$&position"
  end
  delete all
  resume

  * levels and the least of the four load currents
  let split = abs(v(xdut.xlatch.outp) - v(xdut.xlatch.outn))
  let supply_half = v(vdd) / 2
  let clock_level = v(clk) - supply_half
  let strobe_level = v(strobe) - supply_half
  let strobe_start = v(strobe) - 0.1 * v(vdd)
  let equalise_level = v(equalise) - supply_half
  let common2 = (v(xdut.out2p) + v(xdut.out2n)) / 2
  let output2 = v(xdut.out2p) - v(xdut.out2n)
  let first_high = (v(xdut.first1p) + v(xdut.first1n) + abs(v(xdut.first1p) - v(xdut.first1n))) / 2
  let second_high = (v(xdut.out2p) + v(xdut.out2n) + abs(v(xdut.out2p) - v(xdut.out2n))) / 2
  let first_gate = v(vdd) - first_high
  let second_gate = v(vdd) - second_high
  let swept_gate = v(sweep)

  * The sweep's own charging current is taken from where the replicas are off.
  meas tran offset_time when swept_gate=0.05 rise=1
  meas tran first_offset find i(vload1) at=offset_time
  meas tran second_offset find i(vload2) at=offset_time
  let first_channel = i(vload1) - first_offset
  let second_channel = i(vload2) - second_offset

  * time from the strobe's clock edge to a 90% latch split in each 3.9 mV frame
  * The clock's falling edge in state 1 is the reference, so the strobe's own gate delay is included.
  foreach position $positions
    set shown = $plan[$position]
    let frame_start = first_frame_time + ($position - 1) * frame_time
    if $timed[$shown] eq 1
      let clock_edge = frame_start + duty_now * period_time - 1e-9
      meas tran edge_time when clock_level=0 fall=1 td=$&clock_edge
      meas tran strobe_time when strobe_level=0 rise=1 td=$&clock_edge
      meas tran supply_now find v(vdd) at=$&edge_time
      let level = 0.9 * supply_now
      meas tran settled when split=$&level rise=1 td=$&edge_time
      let taken_ns = (settled - edge_time) * 1e9
      let strobe_delay_ns = (strobe_time - edge_time) * 1e9
      echo decision: duty $duty, frame $shown takes $&taken_ns ns from the clock edge, strobe delay $&strobe_delay_ns ns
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
  end

  * kick of the latch reset, load currents and stage 2's output at each strobe
  * A failed measurement keeps its old value, so each one starts from a value it cannot give.
  * The closed window starts 1 ns after equalise closes, because a side railed by a full-scale
  * coarse overdrive still has its load cut off at that edge until the sinks pull it back.
  foreach position $positions
    set shown = $plan[$position]
    let frame_start = first_frame_time + ($position - 1) * frame_time
    let strobe_fall = -1
    let equalise_on = -1
    let equalise_off = -1
    let fine_strobe = -1
    let coarse_strobe = -1
    meas tran strobe_fall when strobe_level=0 fall=1 td=$&frame_start
    meas tran equalise_on when equalise_level=0 rise=1 td=$&frame_start
    meas tran equalise_off when equalise_level=0 fall=1 td=$&frame_start
    meas tran coarse_strobe when strobe_start=0 rise=1 td=$&frame_start
    meas tran fine_strobe when strobe_start=0 rise=1 td=$&equalise_off
    if strobe_fall lt frame_start or equalise_on lt frame_start or equalise_off lt equalise_on or fine_strobe lt equalise_off or coarse_strobe lt frame_start
      let errors = $measure_errors + 1
      set measure_errors = "$&errors"
      echo decision: duty $duty, frame $shown has no strobe or equalise edge to measure from
    else
      let before_time = strobe_fall - 0.2e-9
      let peak_end = strobe_fall + 2e-9
      meas tran common_before find common2 at=$&before_time
      meas tran common_peak max common2 from=$&strobe_fall to=$&peak_end
      let settled_on = equalise_on + 1e-9
      meas tran first_closed min first_gate from=$&settled_on to=$&equalise_off
      meas tran second_closed min second_gate from=$&settled_on to=$&equalise_off
      meas tran first_open min first_gate from=$&equalise_off to=$&fine_strobe
      meas tran second_open min second_gate from=$&equalise_off to=$&fine_strobe
      meas tran first_closed_time when swept_gate=first_closed rise=1
      meas tran second_closed_time when swept_gate=second_closed rise=1
      meas tran first_open_time when swept_gate=first_open rise=1
      meas tran second_open_time when swept_gate=second_open rise=1
      meas tran first_closed_load find first_channel at=first_closed_time
      meas tran second_closed_load find second_channel at=second_closed_time
      meas tran first_open_load find first_channel at=first_open_time
      meas tran second_open_load find second_channel at=second_open_time
      let kick_mv = (common_peak - common_before) * 1e3
      let closed_ua = (first_closed_load + second_closed_load - abs(first_closed_load - second_closed_load)) / 2 * 1e6
      let open_ua = (first_open_load + second_open_load - abs(first_open_load - second_open_load)) / 2 * 1e6
      echo decision: duty $duty, frame $shown kick $&kick_mv mV, least load $&closed_ua uA closed, $&open_ua uA open
      if kick_mv gt $largest_kick
        set largest_kick = "$&kick_mv"
      end
      if closed_ua lt $least_closed_load
        set least_closed_load = "$&closed_ua"
      end
      if $deciding[$shown] eq 1
        if open_ua lt $least_open_load
          set least_open_load = "$&open_ua"
        end
      end
      if $shown lt 3
        meas tran coarse_output find output2 at=$&coarse_strobe
        let output_mv = coarse_output * 1e3 * (3 - 2 * $shown)
        echo decision: duty $duty, frame $shown stage 2 at the strobe $&output_mv mV
        if output_mv lt $least_output
          set least_output = "$&output_mv"
        end
      end
      if $fine_expected[$shown] ne 2
        meas tran fine_output find output2 at=$&fine_strobe
        let recovered_mv = fine_output * 1e3 * (2 * $fine_expected[$shown] - 1)
        echo decision: duty $duty, frame $shown stage 2 at the fine strobe $&recovered_mv mV
        if recovered_mv lt $least_recovered
          set least_recovered = "$&recovered_mv"
        end
      end
    end
  end
end

* slowest decision and worst recovery figures over every duty cycle
let decision_ns = $slowest
let tracking_recovery_ns = $slowest_recovery
let coarse_errors = $coarse_errors
let recovery_errors = $recovery_errors
print decision_ns strobe_delay_ns tracking_recovery_ns coarse_errors recovery_errors
if $measure_errors eq 0
  let stage2_cm_kick_mv = $largest_kick
  let min_load_ua = $least_closed_load
  let deciding_load_ua = $least_open_load
  let stage2_at_strobe_mv = $least_output
  let recovery_stage2_mv = $least_recovered
  print stage2_cm_kick_mv min_load_ua deciding_load_ua stage2_at_strobe_mv recovery_stage2_mv
end

* write the latch waveforms at 50% duty, the last cycle run, for the datasheet
set wr_singlescale
set wr_vecnames
wrdata decision.txt v(strobe) v(xdut.xlatch.outp) v(xdut.xlatch.outn)
shell sh $ROOT/benches/cpu_time.sh
.endc
.end

* phase_driver timing testbench
.include ../spice/phase_driver.spice

.param period={1/fclk}
.param duty=0.5

* supply ramp from 0 V
* The latches have no operating point worth solving for, so the bench starts as the chip does.
vsupply vdd 0 pwl(0 0 10n {vdd})
vground vss 0 0
vmeter vdd vdd_driver 0

* clock through 50 ohm
* Rising edges fall at 11 ns + k periods, and state 1 of the second frame starts at the seventh.
.param first_edge=11n
vclock clock_source 0 pulse(0 {vdd} {first_edge} 100p 100p {duty*period-100p} {period})
rclock clock_source clk 50

* control enables, 0.1 ns after each rising edge through 50 ohm
* enable_track is high from the ramp to the first state 0, as in reset.
.param track_end={first_edge+period+0.1n}
vtrack track_source 0 pwl(0 0 10n {vdd} {track_end} {vdd} {track_end+100p} 0 {track_end+3*period} 0
+ {track_end+3*period+100p} {vdd} {track_end+4*period} {vdd} {track_end+4*period+100p} 0) r={track_end+100p}
vcoarse coarse_source 0 pulse(0 {vdd} {first_edge+2*period+0.1n} 100p 100p {period-100p} {4*period})
vfine fine_source 0 pulse(0 {vdd} {first_edge+3*period+0.1n} 100p 100p {period-100p} {4*period})
vreference reference_source 0 pulse(0 {vdd} {first_edge+2*period+0.1n} 100p 100p {2*period-100p} {4*period})
rtrack track_source enable_track 50
rcoarse coarse_source enable_coarse 50
rfine fine_source enable_fine 50
rreference reference_source enable_reference 50

xdriver clk clk_buf enable_track enable_coarse enable_fine enable_reference
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd_driver vss phase_driver

* seven slices and 60 fF of wire a line, with margin
* The fine switches are twice as wide as the input and tap switches.
cclock clk_buf 0 20f
csample sample 0 750f
csampleb sample_b 0 750f
ccoarse coarse 0 750f
ccoarseb coarse_b 0 750f
cfine fine 0 1.2p
cfineb fine_b 0 1.2p
caz1 az1 0 200f
caz1b az1_b 0 200f
caz2 az2 0 200f
caz2b az2_b 0 200f
cequalise equalise 0 200f
cequaliseb equalise_b 0 200f
cstrobe strobe 0 350f

.control
set num_threads=1
save clk sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd i(vmeter)
echo "phase: transient to 110 ns from a supply ramp"
tran 10p 110n 0 20p uic

* clock edges of the second frame
let supply = v(vdd)[length(v(vdd)) - 1]
let half = 0.5 * supply
let low = 0.1 * supply
let high = 0.9 * supply
meas tran rise_state1 when v(clk)=$&half rise=7
meas tran rise_state2 when v(clk)=$&half rise=8
meas tran rise_state3 when v(clk)=$&half rise=9
meas tran fall_state0 when v(clk)=$&half fall=6
meas tran fall_state1 when v(clk)=$&half fall=7
meas tran fall_state2 when v(clk)=$&half fall=8
meas tran fall_state3 when v(clk)=$&half fall=9

* sampling sequence from the falling edge in state 0
meas tran az1_open when v(az1)=$&half fall=1 td=$&fall_state0
meas tran az2_open when v(az2)=$&half fall=1 td=$&fall_state0
meas tran sample_open when v(sample)=$&half fall=1 td=$&fall_state0
meas tran coarse_close when v(coarse)=$&half rise=1 td=$&fall_state0

* strobe and equalise windows
meas tran coarse_strobe_up when v(strobe)=$&half rise=1 td=$&fall_state1
meas tran coarse_strobe_down when v(strobe)=$&half fall=1 td=$&rise_state2
meas tran equalise_up when v(equalise)=$&half rise=1 td=$&rise_state2
meas tran equalise_down when v(equalise)=$&half fall=1 td=$&fall_state2
meas tran fine_strobe_up when v(strobe)=$&half rise=1 td=$&rise_state3
meas tran fine_strobe_down when v(strobe)=$&half fall=1 td=$&fall_state3

* switch from taps to references at the rising edge in state 2
meas tran coarse_open when v(coarse)=$&half fall=1 td=$&rise_state2
meas tran fine_close when v(fine)=$&half rise=1 td=$&rise_state2

* tracking from the falling edge in state 3
meas tran fine_open when v(fine)=$&half fall=1 td=$&fall_state3
meas tran sample_close when v(sample)=$&half rise=1 td=$&fall_state3
meas tran az1_close when v(az1)=$&half rise=1 td=$&fall_state3
meas tran az2_close when v(az2)=$&half rise=1 td=$&fall_state3

* print each edge in ns after its own clock edge
let az1_open_ns = (az1_open - fall_state0) * 1e9
let az2_open_ns = (az2_open - fall_state0) * 1e9
let sample_open_ns = (sample_open - fall_state0) * 1e9
let coarse_close_ns = (coarse_close - fall_state0) * 1e9
let coarse_strobe_up_ns = (coarse_strobe_up - fall_state1) * 1e9
let coarse_strobe_down_ns = (coarse_strobe_down - rise_state2) * 1e9
let equalise_up_ns = (equalise_up - rise_state2) * 1e9
let equalise_down_ns = (equalise_down - fall_state2) * 1e9
let fine_strobe_up_ns = (fine_strobe_up - rise_state3) * 1e9
let fine_strobe_down_ns = (fine_strobe_down - fall_state3) * 1e9
let coarse_open_ns = (coarse_open - rise_state2) * 1e9
let fine_close_ns = (fine_close - rise_state2) * 1e9
let fine_open_ns = (fine_open - fall_state3) * 1e9
let sample_close_ns = (sample_close - fall_state3) * 1e9
let az1_close_ns = (az1_close - fall_state3) * 1e9
let az2_close_ns = (az2_close - fall_state3) * 1e9
print az1_open_ns az2_open_ns sample_open_ns coarse_close_ns
print coarse_strobe_up_ns coarse_strobe_down_ns equalise_up_ns equalise_down_ns fine_strobe_up_ns fine_strobe_down_ns
print coarse_open_ns fine_close_ns fine_open_ns sample_close_ns az1_close_ns az2_close_ns

* print the intervals that the slices rely on
let az_gap_ns = az2_open_ns - az1_open_ns
let taps_before_state1_ns = (rise_state1 - coarse_close) * 1e9
let taps_before_strobe_ns = (coarse_strobe_up - coarse_close) * 1e9
let references_before_strobe_ns = (fine_strobe_up - fine_close) * 1e9
print az_gap_ns taps_before_state1_ns taps_before_strobe_ns references_before_strobe_ns

* print break-before-make gaps at half supply
let az2_sample_gap_ns = sample_open_ns - az2_open_ns
let sample_coarse_gap_ns = coarse_close_ns - sample_open_ns
let coarse_fine_gap_ns = fine_close_ns - coarse_open_ns
let fine_sample_gap_ns = sample_close_ns - fine_open_ns
let sample_az1_gap_ns = az1_close_ns - sample_close_ns
print az2_sample_gap_ns sample_coarse_gap_ns coarse_fine_gap_ns fine_sample_gap_ns sample_az1_gap_ns

* time each window spends high over the frame, so a glitch shows
* The strobe should total one clock period, equalise the high phase and az1 a little under one period.
let frame_end = fall_state0 + 4 * (rise_state3 - rise_state2)
let strobe_level = v(strobe) gt half
let equalise_level = v(equalise) gt half
let az1_level = v(az1) gt half
meas tran strobe_high integ strobe_level from=$&fall_state0 to=$&frame_end
meas tran equalise_high integ equalise_level from=$&fall_state0 to=$&frame_end
meas tran az1_high integ az1_level from=$&fall_state0 to=$&frame_end
let strobe_high_ns = strobe_high * 1e9
let equalise_high_ns = equalise_high * 1e9
let az1_high_ns = az1_high * 1e9
print strobe_high_ns equalise_high_ns az1_high_ns

* find the slowest 10-90% edge and the worst complement skew
let edge_worst = 0
foreach line sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe
  meas tran edge_rise trig v($line) val=$&low rise=1 td=$&fall_state0 targ v($line) val=$&high rise=1 td=$&fall_state0
  meas tran edge_fall trig v($line) val=$&high fall=1 td=$&fall_state0 targ v($line) val=$&low fall=1 td=$&fall_state0
  if edge_rise > edge_worst
    let edge_worst = edge_rise
  end
  if edge_fall > edge_worst
    let edge_worst = edge_fall
  end
end
let skew_worst = 0
foreach line sample coarse fine az1 az2 equalise
  meas tran true_up when v($line)=$&half rise=1 td=$&fall_state0
  meas tran complement_down when v({$line}_b)=$&half fall=1 td=$&fall_state0
  meas tran true_down when v($line)=$&half fall=1 td=$&fall_state0
  meas tran complement_up when v({$line}_b)=$&half rise=1 td=$&fall_state0
  let skew_rise = abs(true_up - complement_down)
  let skew_fall = abs(true_down - complement_up)
  if skew_rise > skew_worst
    let skew_worst = skew_rise
  end
  if skew_fall > skew_worst
    let skew_worst = skew_fall
  end
end
let edge_max_ns = edge_worst * 1e9
let skew_max_ns = skew_worst * 1e9
print edge_max_ns skew_max_ns

* average supply current over one frame
meas tran idd_average avg i(vmeter) from=$&fall_state0 to=$&frame_end
let idd_ua = idd_average * 1e6
print idd_ua

shell sh $ROOT/benches/cpu_time.sh
.endc

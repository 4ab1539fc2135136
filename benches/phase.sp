* phase_driver timing testbench
.include ../spice/phase_driver.spice
.include ../spice/bias.spice

* supplies and bias
vsupply vdd 0 {vdd}
vground vss 0 0
vmeter vdd vdd_driver 0
xbias vbn vbp vdd vss bias

* give every node a leak path
* Without it the operating point fails at ss_cold, where subthreshold leakage leaves the inner nodes of the gates almost floating.
.option rshunt=1e12

* 100 MHz clock through 50 ohm
vclock clock_source 0 pulse(0 {vdd} 1n 100p 100p 4.9n 10n)
rclock clock_source clk 50

* control states 3, 0, 1, 2, each 0.1 ns after a rising clock edge
vtrack track 0 pulse(0 {vdd} 1.1n 100p 100p 19.9n 40n)
vphase1 phase1 0 pulse(0 {vdd} 21.1n 100p 100p 9.9n 40n)
vphase2 phase2 0 pulse({vdd} 0 1.1n 100p 100p 29.9n 40n)

xdriver clk clk_buf track phase1 phase2 vbn vbp sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b
+ equalise equalise_b strobe vdd_driver vss phase_driver

* estimated loads of seven slices and their wires
cclock clk_buf 0 20f
csample sample 0 500f
csampleb sample_b 0 500f
ccoarse coarse 0 500f
ccoarseb coarse_b 0 500f
cfine fine 0 500f
cfineb fine_b 0 500f
caz1 az1 0 200f
caz1b az1_b 0 200f
caz2 az2 0 200f
caz2b az2_b 0 200f
cequalise equalise 0 200f
cequaliseb equalise_b 0 200f
cstrobe strobe 0 350f

.control
save track phase1 phase2 sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd i(vmeter)
tran 10p 85n 0 20p

* reference edges of the second frame
let half = 0.5 * v(vdd)[0]
let low = 0.1 * v(vdd)[0]
let high = 0.9 * v(vdd)[0]
meas tran t3 when v(track)=$&half rise=2
meas tran t1 when v(phase1)=$&half rise=2
meas tran t2 when v(phase2)=$&half rise=2
let t3_end = t3 + 40n

* edges after track rises
meas tran fine_down when v(fine)=$&half fall=1 td=$&t3
meas tran strobe_down_fine when v(strobe)=$&half fall=1 td=$&t3
meas tran sample_up when v(sample)=$&half rise=1 td=$&t3
meas tran az1_up when v(az1)=$&half rise=1 td=$&t3
meas tran az2_up when v(az2)=$&half rise=1 td=$&t3

* edges after phase1 rises
meas tran az1_down when v(az1)=$&half fall=1 td=$&t1
meas tran az2_down when v(az2)=$&half fall=1 td=$&t1
meas tran sample_down when v(sample)=$&half fall=1 td=$&t1
meas tran coarse_up when v(coarse)=$&half rise=1 td=$&t1
meas tran strobe_up_coarse when v(strobe)=$&half rise=1 td=$&t1
meas tran equalise_up when v(equalise)=$&half rise=1 td=$&t1

* edges after phase2 rises
meas tran coarse_down when v(coarse)=$&half fall=1 td=$&t2
meas tran strobe_down_coarse when v(strobe)=$&half fall=1 td=$&t2
meas tran fine_up when v(fine)=$&half rise=1 td=$&t2
meas tran equalise_down when v(equalise)=$&half fall=1 td=$&t2
meas tran strobe_up_fine when v(strobe)=$&half rise=1 td=$&t2

* print edges from their own state edge
let fine_fall_ns = (fine_down - t3) * 1e9
let strobe_fall_fine_ns = (strobe_down_fine - t3) * 1e9
let sample_rise_ns = (sample_up - t3) * 1e9
let az1_rise_ns = (az1_up - t3) * 1e9
let az2_rise_ns = (az2_up - t3) * 1e9
let az1_fall_ns = (az1_down - t1) * 1e9
let az2_fall_ns = (az2_down - t1) * 1e9
let sample_fall_ns = (sample_down - t1) * 1e9
let coarse_rise_ns = (coarse_up - t1) * 1e9
let strobe_coarse_ns = (strobe_up_coarse - t1) * 1e9
let equalise_rise_ns = (equalise_up - t1) * 1e9
let coarse_fall_ns = (coarse_down - t2) * 1e9
let strobe_fall_coarse_ns = (strobe_down_coarse - t2) * 1e9
let fine_rise_ns = (fine_up - t2) * 1e9
let equalise_fall_ns = (equalise_down - t2) * 1e9
let strobe_fine_ns = (strobe_up_fine - t2) * 1e9
print fine_fall_ns strobe_fall_fine_ns sample_rise_ns az1_rise_ns az2_rise_ns
print az1_fall_ns az2_fall_ns sample_fall_ns coarse_rise_ns strobe_coarse_ns equalise_rise_ns
print coarse_fall_ns strobe_fall_coarse_ns fine_rise_ns equalise_fall_ns strobe_fine_ns

* print the intervals that the comparator relies on
let az2_gap_ns = az2_fall_ns - az1_fall_ns
let coarse_to_strobe_ns = strobe_coarse_ns - coarse_rise_ns
let fine_to_strobe_ns = strobe_fine_ns - fine_rise_ns
let fine_to_equalise_ns = equalise_fall_ns - fine_rise_ns
let strobe_to_equalise_ns = equalise_rise_ns - strobe_coarse_ns
print az2_gap_ns coarse_to_strobe_ns fine_to_strobe_ns fine_to_equalise_ns strobe_to_equalise_ns

* print non-overlap gaps at half supply
let sample_coarse_gap_ns = coarse_rise_ns - sample_fall_ns
let coarse_fine_gap_ns = fine_rise_ns - coarse_fall_ns
let fine_sample_gap_ns = sample_rise_ns - fine_fall_ns
let sample_az_gap_ns = az1_rise_ns - sample_rise_ns
print sample_coarse_gap_ns coarse_fine_gap_ns fine_sample_gap_ns sample_az_gap_ns

* find the slowest 10-90% edge and the worst complement skew
let edge_worst = 0
foreach line sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe
  meas tran edge_rise trig v($line) val=$&low rise=1 td=$&t3 targ v($line) val=$&high rise=1 td=$&t3
  meas tran edge_fall trig v($line) val=$&high fall=1 td=$&t3 targ v($line) val=$&low fall=1 td=$&t3
  if edge_rise > edge_worst
    let edge_worst = edge_rise
  end
  if edge_fall > edge_worst
    let edge_worst = edge_fall
  end
end
let skew_worst = 0
foreach line sample coarse fine az1 az2 equalise
  meas tran true_up when v($line)=$&half rise=1 td=$&t3
  meas tran complement_down when v({$line}_b)=$&half fall=1 td=$&t3
  meas tran true_down when v($line)=$&half fall=1 td=$&t3
  meas tran complement_up when v({$line}_b)=$&half rise=1 td=$&t3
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

* average supply current of the driver over one frame
meas tran idd_average avg i(vmeter) from=$&t3 to=$&t3_end
let idd_ua = idd_average * 1e6
print idd_ua

shell sh $ROOT/benches/cpu_time.sh
.endc

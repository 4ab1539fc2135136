control_cosim alone, frame decode and select delay

.include ../spice/control_cosim.spice

* Supply and clock
* Rising clock edges fall on multiples of 10 ns and falling edges halfway.
vdd vdd 0 {vdd}
vss vss 0 0
vclk clk_source 0 pulse(0 {vdd} 0 100p 100p 4.9n 10n)
rclk clk_source clk 50

* Release reset just after a falling edge
vreset rst_n 0 pwl(0 0 25.5n 0 25.6n {vdd})

* Thermometer patterns
* Frame k registers the coarse code at 50 + 40k ns and the fine code at
* 70 + 40k ns. Each pattern is set up at the falling edge before its edge,
* and reads dout7 down to dout1.
*   frame 0: coarse 0000000, fine 0000000, code 0
*   frame 1: coarse 1111111, fine 1111111, code 63
*   frame 2: coarse 0000111, fine 0011111, code 29
*   frame 3: coarse 0010111 (bubble), fine 0000011, code 34
*   frame 4: coarse 0011111, fine 0001011 (bubble), code 43
*   frame 5: coarse 0000001, fine 0111111, code 14
vd1 d1 0 pwl(0 0 85n 0 85.1n {vdd})
vd2 d2 0 pwl(0 0 85n 0 85.1n {vdd} 245n {vdd} 245.1n 0 265n 0 265.1n {vdd})
vd3 d3 0 pwl(0 0 85n 0 85.1n {vdd} 185n {vdd} 185.1n 0 205n 0 205.1n {vdd} 225n {vdd} 225.1n 0
+ 265n 0 265.1n {vdd})
vd4 d4 0 pwl(0 0 85n 0 85.1n {vdd} 125n {vdd} 125.1n 0 145n 0 145.1n {vdd} 165n {vdd} 165.1n 0
+ 205n 0 205.1n {vdd} 245n {vdd} 245.1n 0 265n 0 265.1n {vdd})
vd5 d5 0 pwl(0 0 85n 0 85.1n {vdd} 125n {vdd} 125.1n 0 145n 0 145.1n {vdd} 185n {vdd} 185.1n 0
+ 205n 0 205.1n {vdd} 225n {vdd} 225.1n 0 265n 0 265.1n {vdd})
vd6 d6 0 pwl(0 0 85n 0 85.1n {vdd} 125n {vdd} 125.1n 0 265n 0 265.1n {vdd})
vd7 d7 0 pwl(0 0 85n 0 85.1n {vdd} 125n {vdd} 125.1n 0)
rd1 d1 dout1 1k
rd2 d2 dout2 1k
rd3 d3 dout3 1k
rd4 d4 dout4 1k
rd5 d5 dout5 1k
rd6 d6 dout6 1k
rd7 d7 dout7 1k

xcontrol rst_n clk dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ enable_track enable_coarse enable_fine enable_reference sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 valid vdd vss control_cosim

* Output loads
ctrack enable_track 0 10f
ccoarse enable_coarse 0 10f
cfine enable_fine 0 10f
creference enable_reference 0 10f
csel0 sel0 0 10f
csel1 sel1 0 10f
csel2 sel2 0 10f
csel3 sel3 0 10f
csel4 sel4 0 10f
csel5 sel5 0 10f
csel6 sel6 0 10f
csel7 sel7 0 10f
ccode0 code0 0 10f
ccode1 code1 0 10f
ccode2 code2 0 10f
ccode3 code3 0 10f
ccode4 code4 0 10f
ccode5 code5 0 10f
cvalid valid 0 10f

.control
set num_threads=1
save vdd clk sel7 enable_track enable_coarse enable_fine enable_reference valid code0 code1 code2 code3 code4 code5
echo "control: transient to 285 ns"
tran 10p 285n 0 20p

let half = v(vdd)[0] / 2
compose expected values 0 63 29 34 43 14
let errors = 0
let frame = 0

* Decode each frame while valid is high
while frame < 6
  let start = 71n + 40n * frame
  let window = (time ge start) * (time le start + 8n)
  let level = mean(v(valid) * window) / mean(window)
  let code = 0
  let weight = 1
  foreach bit code0 code1 code2 code3 code4 code5
    let bit_level = mean(v($bit) * window) / mean(window)
    if bit_level gt half
      let code = code + weight
    end
    let weight = weight * 2
  end
  if level lt half
    let code = -1
  end
  let wanted = expected[frame]
  if code ne wanted
    let errors = errors + 1
  end
  echo "expected_frame$&frame = $&wanted"
  echo "code_frame$&frame = $&code"
  let frame = frame + 1
end

* Count valid pulses, one a frame and none before the first conversion
meas tran valid_pulses integ v(valid) from=25n to=265n
let valid_count = valid_pulses / (10n * v(vdd)[0])
if abs(valid_count - 5) gt 0.2
  let errors = errors + 1
end
echo "valid_count = $&valid_count"

* Check the enables in reset and in each state of frame 1
* Samples fall mid-state: reset, then states 1, 2, 3 and 0.
compose sample_times values 15n 85n 95n 105n 115n
compose track_expected values 1 0 0 1 0
compose coarse_expected values 0 1 0 0 0
compose fine_expected values 0 0 1 0 0
compose reference_expected values 0 1 1 0 0
let enable_errors = 0
let index = 0
while index < 5
  let at = sample_times[index]
  meas tran track_level find v(enable_track) at=$&at
  meas tran coarse_level find v(enable_coarse) at=$&at
  meas tran fine_level find v(enable_fine) at=$&at
  meas tran reference_level find v(enable_reference) at=$&at
  if (track_level gt half) ne track_expected[index]
    let enable_errors = enable_errors + 1
  end
  if (coarse_level gt half) ne coarse_expected[index]
    let enable_errors = enable_errors + 1
  end
  if (fine_level gt half) ne fine_expected[index]
    let enable_errors = enable_errors + 1
  end
  if (reference_level gt half) ne reference_expected[index]
    let enable_errors = enable_errors + 1
  end
  let index = index + 1
end
let errors = errors + enable_errors
echo "enable_errors = $&enable_errors"
echo "errors = $&errors"

* Time sel and the enables from the coarse edge of frame 1
let sel_delay = -1
let enable_delay = -1
meas tran sel_delay trig v(clk) val=half td=85n rise=1 targ v(sel7) val=half td=85n rise=1
meas tran enable_delay trig v(clk) val=half td=85n rise=1 targ v(enable_fine) val=half td=85n rise=1
let sel_delay_ns = sel_delay * 1e9
let enable_delay_ns = enable_delay * 1e9
echo "sel_delay_ns = $&sel_delay_ns"
echo "enable_delay_ns = $&enable_delay_ns"

* Report CPU time
shell sh $ROOT/benches/cpu_time.sh
.endc

.end

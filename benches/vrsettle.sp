* Fine reference settling after a coarse step

.include ../spice/ladder.spice
.include ../spice/tap_mux.spice

* Supplies and references
vsupply supply 0 {vdd}
rsupply supply vdd 1
vrefp_source refp_source 0 {vrefp}
rrefp refp_source vrefp 5
vrefn_source refn_source 0 {vrefn}
rrefn refn_source vrefn 5

xladder vrefp vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 0 ladder

* Coarse code steps from 0 to 7 at 10 ns
vsel0 sel0 0 pwl(0 {vdd} 10n {vdd} 10.1n 0)
vsel1 sel1 0 0
vsel2 sel2 0 0
vsel3 sel3 0 0
vsel4 sel4 0 0
vsel5 sel5 0 0
vsel6 sel6 0 0
vsel7 sel7 0 pwl(0 0 10n 0 10.1n {vdd})

xmux vrefn tap1 tap2 tap3 tap4 tap5 tap6 tap7 vrefp sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ vr1p vr2p vr1n vr2n vdd 0 tap_mux

* Array and wire load
cvr1p vr1p 0 0.35p
cvr2p vr2p 0 0.35p
cvr1n vr1n 0 0.35p
cvr2n vr2n 0 0.35p

.control
set num_threads=1
save v(vr1p) v(vr2p) v(vr1n) v(vr2n) i(vrefp_source)
tran 5p 40n
let last = length(v(vr1p)) - 1
let worst_ns = 0

* Time each bus into 1.56 mV of its final value
* Times count from the middle of the select edge (10.05 ns).
foreach bus vr1p vr2p vr1n vr2n
  let outside = abs(v($bus) - v($bus)[last]) - 1.56m
  meas tran exit_$bus when outside=0 cross=last
  let settle_ns = (exit_$bus - 10.05n) * 1e9
  echo settle_{$bus}_ns = $&settle_ns
  let final_v = v($bus)[last]
  echo final_{$bus}_v = $&final_v
  if settle_ns > worst_ns
    let worst_ns = settle_ns
  end
end
echo settle_ns = $&worst_ns

* Report string current
let istring_ua = -i(vrefp_source)[last] * 1e6
echo istring_ua = $&istring_ua

shell sh $ROOT/benches/cpu_time.sh
.endc

.end

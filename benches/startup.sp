* Bias start-up from 0 V

.include ../spice/bias.spice

* Supply ramp
vramp supply 0 pwl(0 0 1u {vdd})
rsupply supply vdd 10
vsense vdd vdd_bias 0

xbias vbn vbp vdd_bias 0 bias

* Preamplifier tails
* Each slice holds 32 tail fingers in stage 1 and 14 in stage 2, each 9.71 um by 1 um as in the bias.
xtail1 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u
xtail2 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u
xtail3 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u
xtail4 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u
xtail5 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u
xtail6 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u
xtail7 0 vbn 0 0 sg13_lv_nmos w=446.66u l=1u ng=46 as=87.78p ad=84.87p ps=484.16u pd=464.14u

* Injection sources
* Each slice holds 68 um of injection a side in stage 1 and 32 um in stage 2, in 8 um by 1 um fingers
* and one 4 um finger a side in stage 1.
xinject1 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u
xinject2 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u
xinject3 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u
xinject4 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u
xinject5 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u
xinject6 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u
xinject7 vdd vbp vdd vdd sg13_lv_pmos w=200u l=1u ng=26 as=40.31p ad=38p ps=225.86u pd=209.88u

* Replica of rdeg, the same sixteen strips
* The degeneration resistor is measured at the corner by this copy, so the branch
* current can be read from the voltage across rdeg.
iresistor 0 replica 10u
xreplica replica 0 0 rppd w=16u l=38.53u

.control
set num_threads=1
save v(vbn) v(vbp) v(vdd_bias) v(xbias.ndeg) v(replica) i(vsense)
tran 2n 5u uic

* Take final values
let rdeg = v(replica)[length(v(replica)) - 1] / 10u
let vdeg = v(xbias.ndeg)
let last = length(vdeg) - 1
let iref = vdeg[last] / rdeg
let ibias = i(vsense)[last]
let vbn_final = v(vbn)[last]
let vbp_final = v(vbp)[last]

* Find last exit from the 2% band
* A reference that never started ends near zero, where the band is empty, so it is given the whole run.
if iref lt 1u
  let settle_us = 5
else
  let outside = abs(vdeg - vdeg[last]) - 0.02 * vdeg[last]
  meas tran tsettle when outside=0 cross=last
  let settle_us = tsettle * 1e6
end

* Find last exit of vbp from a 2 mV band
* The injection gates load vbp, and the ramp couples it up to vdd, so it can lag vbn.
let vbp_outside = abs(v(vbp) - v(vbp)[last]) - 2m
meas tran tsettle_vbp when vbp_outside=0 cross=last
let vbp_settle_us = tsettle_vbp * 1e6
let iref_ua = iref * 1e6
let ibias_ua = ibias * 1e6
let pbias_uw = ibias * v(vdd_bias)[last] * 1e6
echo settle_us = $&settle_us
echo iref_ua = $&iref_ua
echo ibias_ua = $&ibias_ua
echo pbias_uw = $&pbias_uw
echo vbn_v = $&vbn_final
echo vbp_v = $&vbp_final
echo vbp_settle_us = $&vbp_settle_us

shell sh $ROOT/benches/cpu_time.sh
.endc

.end

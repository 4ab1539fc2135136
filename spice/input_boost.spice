* Input switch gate boost

* While the input is tracked the gate line sits 0.84 vdd to vdd above it, and no device sees more
* than vdd across its oxide.
.subckt input_boost vin sample sample_b gate vdd vss

* boost capacitor, 2 pF against about 0.3 pF of gate line and top node
xboost1 top bottom cap_cmim w=18.3u l=18.3u
xboost2 top bottom cap_cmim w=18.3u l=18.3u
xboost3 top bottom cap_cmim w=18.3u l=18.3u
xboost4 top bottom cap_cmim w=18.3u l=18.3u
* plate parasitics, estimated: the Metal5 bottom plate and the top plate's strap and wells
cbottomplate bottom vss 30f
ctopplate top vss 15f

* charge the capacitor while the switches are off
* The well follows top, which rises above vdd while the line is boosted.
xcharge vdd gate top top sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ 30 ns to refill a few percent of 2 pF
xground bottom sample_b vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ takes bottom from the input to vss within the az2 gap

* connect the capacitor across input and gate line
xtopgate gate control top top sg13_lv_pmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 0.3 pF of line in about 0.3 ns at ss_cold
xbottomin bottom gate vin vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u $ 2 pF bottom plate follows the input within 0.1 ns

* gate of the top switch: pulled to bottom while tracking, to vdd otherwise
* The pull-up must win over the small follower while the line is still high as sample falls, so the
* top switch turns off before the line discharges and the capacitor keeps its charge.
xcontrolstart control sample bottom vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ starts the boost while bottom is still at vss
xcontrolfollow control gate bottom vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ keeps control at the input once bottom is above vdd less a threshold
xcontrolup control sample vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ several times the follower

* discharge the gate line
* The device under vdd keeps the lower one's drain below vdd while the line sits at input plus vdd.
xdischargetop gate vdd discharge vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ 0.3 pF to vss ahead of the tap switches
xdischargebottom discharge sample_b vss vss sg13_lv_nmos w=10u l=0.13u ng=2 as=3.4p ad=1.9p ps=21.36u pd=10.76u $ same as the top device

.ends input_boost

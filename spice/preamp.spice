* Offset-storing preamplifier stage

.subckt preamp inp inn outp outn az az_b equalise equalise_b vbn vbp vdd vss wpair=8u lpair=0.15u

* input pair
xpairp outn inp tail vss sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
xpairn outp inn tail vss sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}

* tail, five fingers of the reference for 50 uA
xtail tail vbn vss vss sg13_lv_nmos w=10u l=1u ng=5 as=2.2p ad=2.2p ps=14.2u pd=14.2u

* injection, two fingers of the reference a side, so each load keeps 5 uA (20%)
xinjectp outp vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u
xinjectn outn vbp vdd vdd sg13_lv_pmos w=8u l=1u ng=2 as=2.72p ad=1.52p ps=17.36u pd=8.76u

* diode loads, 5 uA at about 0.6 uA a square, output common mode 0.6 V (ss_cold) to 0.9 V (ff_hot)
xloadp outp outp vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xloadn outn outn vdd vdd sg13_lv_pmos w=4u l=0.5u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* autozero feedback, each gate to its own drain
* Long and narrow to keep off-state leakage into the floating input well under 0.1 LSB a conversion.
xfbpn inp az outn vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbpp inp az_b outn vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbnn inn az outp vss sg13_lv_nmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u
xfbnp inn az_b outp vdd sg13_lv_pmos w=0.3u l=0.5u as=0.102p ad=0.102p ps=1.28u pd=1.28u

* output equaliser
xeqn outp equalise outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeqp outp equalise_b outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output clamp, wide so the 20 uA of a starved side passes at about 0.25 V
xclampp outp outp outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclampn outn outn outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends preamp

* Offset-storing preamplifier stage

.subckt preamp inp inn outp outn az az_b equalise equalise_b vbn vbp vdd vss
+ wpair=8u lpair=0.15u size=1 wswitch=0.3u lswitch=0.5u

* Keep size odd: the junction expressions of the tail and loads below are the kit's odd-finger ones.

* input pair
xpairp outn inp tail vss sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
xpairn outp inn tail vss sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}

* tail, five fingers of the reference for each 50 uA of size
.param tails={5*size}
xtail tail vbn vss vss sg13_lv_nmos w={2u*tails} l=1u ng={tails}
+ as={2u*(0.34u+(tails-1)/2*0.38u)} ad={2u*(0.34u+(tails-1)/2*0.38u)}
+ ps={2*(2u*((tails-1)/2+1)+0.34u+(tails-1)/2*0.38u)} pd={2*(2u*((tails-1)/2+1)+0.34u+(tails-1)/2*0.38u)}

* injection, two fingers of the reference a side for each size, so each load keeps 20%
.param injects={2*size}
xinjectp outp vbp vdd vdd sg13_lv_pmos w={4u*injects} l=1u ng={injects}
+ as={4u*(0.68u+(injects-2)/2*0.38u)} ad={4u*0.19u*injects}
+ ps={2*(4u*(2+(injects-2)/2)+0.68u+(injects-2)/2*0.38u)} pd={4.38u*injects}
xinjectn outn vbp vdd vdd sg13_lv_pmos w={4u*injects} l=1u ng={injects}
+ as={4u*(0.68u+(injects-2)/2*0.38u)} ad={4u*0.19u*injects}
+ ps={2*(4u*(2+(injects-2)/2)+0.68u+(injects-2)/2*0.38u)} pd={4.38u*injects}

* diode loads, 5 uA a finger at about 0.6 uA a square
* The output common mode then runs from 0.6 V (ss_cold) to 0.9 V (ff_hot).
xloadp outp outp vdd vdd sg13_lv_pmos w={4u*size} l=0.5u ng={size}
+ as={4u*(0.34u+(size-1)/2*0.38u)} ad={4u*(0.34u+(size-1)/2*0.38u)}
+ ps={2*(4u*((size-1)/2+1)+0.34u+(size-1)/2*0.38u)} pd={2*(4u*((size-1)/2+1)+0.34u+(size-1)/2*0.38u)}
xloadn outn outn vdd vdd sg13_lv_pmos w={4u*size} l=0.5u ng={size}
+ as={4u*(0.34u+(size-1)/2*0.38u)} ad={4u*(0.34u+(size-1)/2*0.38u)}
+ ps={2*(4u*((size-1)/2+1)+0.34u+(size-1)/2*0.38u)} pd={2*(4u*((size-1)/2+1)+0.34u+(size-1)/2*0.38u)}

* autozero feedback, each gate to its own drain
* Narrow and long by default, to keep off-state leakage into the floating input under 0.1 LSB a conversion.
xfbpn inp az outn vss sg13_lv_nmos w={wswitch} l={lswitch} as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xfbpp inp az_b outn vdd sg13_lv_pmos w={wswitch} l={lswitch} as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xfbnn inn az outp vss sg13_lv_nmos w={wswitch} l={lswitch} as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}
xfbnp inn az_b outp vdd sg13_lv_pmos w={wswitch} l={lswitch} as={wswitch*0.34u} ad={wswitch*0.34u} ps={2*(wswitch+0.34u)} pd={2*(wswitch+0.34u)}

* output equaliser
xeqn outp equalise outn vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xeqp outp equalise_b outn vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* output clamp, wide so the injection of a starved side passes at about 0.25 V
xclampp outp outp outn vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xclampn outn outn outp vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u

.ends preamp

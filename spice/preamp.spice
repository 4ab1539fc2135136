* Offset-storing preamplifier stage

.subckt preamp inp inn outp outn az az_b equalise equalise_b vbn vbp vdd vss
+ wpair=8u lpair=0.15u tails=5 injects=2 loads=1 wload=4u lload=0.5u wswitch=0.3u lswitch=0.5u wtail=9.71u
+ wsink=2u lsink=0.13u

* junction areas of multi-finger devices, any finger count
* The drain takes the odd outer diffusion and half of the inner ones, each inner one 0.38 um long.
.param tailodd={tails-2*floor(tails/2)} tailhalf={floor(tails/2)}
.param injectodd={injects-2*floor(injects/2)}
.param injectfingers={floor(injects/2)+injectodd} winject={4u*injects/injectfingers}
.param injectfingerodd={injectfingers-2*floor(injectfingers/2)} injectfingerhalf={floor(injectfingers/2)}
.param loadodd={loads-2*floor(loads/2)} loadhalf={floor(loads/2)}

* input pair
xpairp outn inp tail vss sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}
xpairn outp inn tail vss sg13_lv_nmos w={wpair} l={lpair} as={wpair*0.34u} ad={wpair*0.34u} ps={2*(wpair+0.34u)} pd={2*(wpair+0.34u)}

* tail, fingers of the bias reference
* wtail must stay equal to the reference finger in the bias, because the injection copies it.
xtail tail vbn vss vss sg13_lv_nmos w={wtail*tails} l=1u ng={tails}
+ ad={wtail*(tailodd*0.34u+tailhalf*0.38u)} as={wtail*((2-tailodd)*0.34u+(tailhalf-1+tailodd)*0.38u)}
+ pd={2*(wtail*(tailodd+tailhalf)+tailodd*0.34u+tailhalf*0.38u)} ps={2*(wtail*(tailhalf+1)+(2-tailodd)*0.34u+(tailhalf-1+tailodd)*0.38u)}

* injection, 8u x 1u fingers of the replica load in the bias
* injects counts 4u halves, so stage 1's odd count draws one 4u finger beside its 8u fingers. The
* schematic spreads the same width over the same finger count.
xinjectp outp vbp vdd vdd sg13_lv_pmos w={4u*injects} l=1u ng={injectfingers}
+ ad={winject*(injectfingerodd*0.34u+injectfingerhalf*0.38u)} as={winject*((2-injectfingerodd)*0.34u+(injectfingerhalf-1+injectfingerodd)*0.38u)}
+ pd={2*(winject*(injectfingerodd+injectfingerhalf)+injectfingerodd*0.34u+injectfingerhalf*0.38u)} ps={2*(winject*(injectfingerhalf+1)+(2-injectfingerodd)*0.34u+(injectfingerhalf-1+injectfingerodd)*0.38u)}
xinjectn outn vbp vdd vdd sg13_lv_pmos w={4u*injects} l=1u ng={injectfingers}
+ ad={winject*(injectfingerodd*0.34u+injectfingerhalf*0.38u)} as={winject*((2-injectfingerodd)*0.34u+(injectfingerhalf-1+injectfingerodd)*0.38u)}
+ pd={2*(winject*(injectfingerodd+injectfingerhalf)+injectfingerodd*0.34u+injectfingerhalf*0.38u)} ps={2*(winject*(injectfingerhalf+1)+(2-injectfingerodd)*0.34u+(injectfingerhalf-1+injectfingerodd)*0.38u)}

* diode loads
xloadp outp outp vdd vdd sg13_lv_pmos w={wload*loads} l={lload} ng={loads}
+ ad={wload*(loadodd*0.34u+loadhalf*0.38u)} as={wload*((2-loadodd)*0.34u+(loadhalf-1+loadodd)*0.38u)}
+ pd={2*(wload*(loadodd+loadhalf)+loadodd*0.34u+loadhalf*0.38u)} ps={2*(wload*(loadhalf+1)+(2-loadodd)*0.34u+(loadhalf-1+loadodd)*0.38u)}
xloadn outn outn vdd vdd sg13_lv_pmos w={wload*loads} l={lload} ng={loads}
+ ad={wload*(loadodd*0.34u+loadhalf*0.38u)} as={wload*((2-loadodd)*0.34u+(loadhalf-1+loadodd)*0.38u)}
+ pd={2*(wload*(loadodd+loadhalf)+loadodd*0.34u+loadhalf*0.38u)} ps={2*(wload*(loadhalf+1)+(2-loadodd)*0.34u+(loadhalf-1+loadodd)*0.38u)}

* autozero feedback, each gate to its own drain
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

* common-mode sink, switched in while equalise is closed
* The latch reset and a railed side leave the common mode above the loads' own level, where they
* cut off and only the load current pulls it back. Two NMOS diodes to vss pull it down within about
* a nanosecond and keep every load on while the stage is equalised.
xsinkp outp outp sink vss sg13_lv_nmos w={wsink} l={lsink} as={wsink*0.34u} ad={wsink*0.34u} ps={2*(wsink+0.34u)} pd={2*(wsink+0.34u)}
xsinkn outn outn sink vss sg13_lv_nmos w={wsink} l={lsink} as={wsink*0.34u} ad={wsink*0.34u} ps={2*(wsink+0.34u)} pd={2*(wsink+0.34u)}
xsinkswitch sink equalise vss vss sg13_lv_nmos w={2*wsink} l=0.13u as={2*wsink*0.34u} ad={2*wsink*0.34u} ps={2*(2*wsink+0.34u)} pd={2*(2*wsink+0.34u)}

.ends preamp

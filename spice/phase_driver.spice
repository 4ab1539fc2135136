* phase_driver

* inverter
* Split wide devices into fingers of 5 um or less, because single fingers wider than about 10 um lose drive in the kit's model.
.subckt pd_inv in out vdd vss wn=0.5u wp=1u
.param ngn={ceil(wn/5u-1e-3)} ngp={ceil(wp/5u-1e-3)}
.param ndn={floor((ngn+1)/2)} ndp={floor((ngp+1)/2)}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={ndn*wn/ngn*0.34u} as={(ngn+1-ndn)*wn/ngn*0.34u} pd={ndn*2*(wn/ngn+0.34u)} ps={(ngn+1-ndn)*2*(wn/ngn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={ndp*wp/ngp*0.34u} as={(ngp+1-ndp)*wp/ngp*0.34u} pd={ndp*2*(wp/ngp+0.34u)} ps={(ngp+1-ndp)*2*(wp/ngp+0.34u)}
.ends pd_inv

* two-input nand
.subckt pd_nand2 a b out vdd vss
xna out a mid vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the inverter, two in series
xnb mid b vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ twice the inverter, two in series
xpa out a vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the inverter
xpb out b vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ same as the inverter
.ends pd_nand2

* two-input nor
.subckt pd_nor2 a b out vdd vss
xna out a vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the inverter
xnb out b vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ same as the inverter
xpa mid a vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the inverter, two in series
xpb out b mid vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u $ twice the inverter, two in series
.ends pd_nor2

* rising-edge delay, pull-down starved from vbn
.subckt pd_rise_delay in out vbn vdd vss ws=2u side=3u
xp ramp in vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets the ramp in about 0.1 ns
xn ramp in tail vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ switch only, the tail sets the current
xs tail vbn vss vss sg13_lv_nmos w={ws} l=1u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)} $ copy of the reference at ws=2u
xc ramp vss cap_cmim w={side} l={side} $ ramp capacitor, about 1.5 fF/um2
xo ramp out vdd vss pd_inv
.ends pd_rise_delay

* falling-edge delay, pull-up starved from vbp
.subckt pd_fall_delay in out vbp vdd vss ws=4u side=3u
xs tail vbp vdd vdd sg13_lv_pmos w={ws} l=1u as={ws*0.34u} ad={ws*0.34u} ps={2*(ws+0.34u)} pd={2*(ws+0.34u)} $ copy of the reference at ws=4u
xp ramp in tail vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ switch only, the tail sets the current
xn ramp in vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ resets the ramp in about 0.1 ns
xc ramp vss cap_cmim w={side} l={side} $ ramp capacitor, about 1.5 fF/um2
xo ramp out vdd vss pd_inv
.ends pd_fall_delay

* line driver with complement
.subckt pd_line_pair in out out_b vdd vss wn=10u wp=30u
xtn in vdd pass vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ pass gate stands in for the extra inverter of out_b
xtp in vss pass vdd sg13_lv_pmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u $ pass gate stands in for the extra inverter of out_b
xa1 pass true1 vdd vss pd_inv wn=0.5u wp=1.5u $ pmos three times nmos balances rise and fall
xa2 true1 true2 vdd vss pd_inv wn={wn/12} wp={wp/12} $ taper of about 3.5
xa3 true2 true3 vdd vss pd_inv wn={wn/3.5} wp={wp/3.5} $ taper of about 3.5
xa4 true3 out vdd vss pd_inv wn={wn} wp={wp}
xb0 in comp0 vdd vss pd_inv wn=0.5u wp=1.5u $ pmos three times nmos balances rise and fall
xb1 comp0 comp1 vdd vss pd_inv wn=0.5u wp=1.5u $ pmos three times nmos balances rise and fall
xb2 comp1 comp2 vdd vss pd_inv wn={wn/12} wp={wp/12} $ taper of about 3.5
xb3 comp2 comp3 vdd vss pd_inv wn={wn/3.5} wp={wp/3.5} $ taper of about 3.5
xb4 comp3 out_b vdd vss pd_inv wn={wn} wp={wp}
.ends pd_line_pair

* line driver
.subckt pd_line in out vdd vss wn=7u wp=21u
xa1 in stage1 vdd vss pd_inv wn=0.5u wp=1.5u $ pmos three times nmos balances rise and fall
xa2 stage1 stage2 vdd vss pd_inv wn={wn/12} wp={wp/12} $ taper of about 3.5
xa3 stage2 stage3 vdd vss pd_inv wn={wn/3.5} wp={wp/3.5} $ taper of about 3.5
xa4 stage3 out vdd vss pd_inv wn={wn} wp={wp}
.ends pd_line

.subckt phase_driver clk clk_buf track phase1 phase2 vbn vbp sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd vss

* clock buffer
xclk1 clk clk_n vdd vss pd_inv
xclk2 clk_n clk_buf vdd vss pd_inv wn=1u wp=2u $ 20 fF of control clock input

* state inputs
xtrack1 track track_n vdd vss pd_inv
xtrack2 track_n track_buf vdd vss pd_inv
xphase1a phase1 phase1_n vdd vss pd_inv
xphase1b phase1_n phase1_buf vdd vss pd_inv
xphase2a phase2 phase2_n vdd vss pd_inv
xphase2b phase2_n phase2_buf vdd vss pd_inv

* bias decoupling
xcbn vbn vss cap_cmim w=8u l=8u $ about 100 fF holds vbn against tail kicks
xcbp vbp vdd cap_cmim w=8u l=8u $ about 100 fF holds vbp against tail kicks

* autozero opens at the end of tracking
* az1 closes once sample has closed
xazstart track_n sample_b az1_late vdd vss pd_nor2
xaz1line az1_late az1 az1_b vdd vss pd_line_pair wn=4u wp=12u $ 200 fF in 0.3 ns at ss_cold

* az2 opens 2 ns after az1, the sampling instant
xaz2delay1 az1_late az2_mid vbp vdd vss pd_fall_delay ws=4u side=2.79u $ 1 ns
xaz2delay2 az2_mid az2_late vbp vdd vss pd_fall_delay ws=4u side=2.79u $ 1 ns
xaz2line az2_late az2 az2_b vdd vss pd_line_pair wn=4u wp=12u $ 200 fF in 0.3 ns at ss_cold

* sample closes after fine opens and opens after az2
xsamplehold track_buf az2_late sample_hold_n vdd vss pd_nor2
xsamplestart sample_hold_n fine sample_start vdd vss pd_nor2
xsampledelay sample_start sample_late vbp vdd vss pd_fall_delay ws=4u side=1u $ 0.25 ns
xsampleline sample_late sample sample_b vdd vss pd_line_pair wn=10u wp=30u $ 500 fF in 0.3 ns at ss_cold

* coarse closes after sample opens
xcoarsestart phase1_n sample coarse_start vdd vss pd_nor2
xcoarseline coarse_start coarse coarse_b vdd vss pd_line_pair wn=10u wp=30u $ 500 fF in 0.3 ns at ss_cold

* coarse strobe 3 ns after coarse
xcoarsewait1 coarse_start coarse_wait1 vbn vdd vss pd_rise_delay ws=2u side=2.9u $ 1 ns
xcoarsewait2 coarse_wait1 coarse_wait2 vbn vdd vss pd_rise_delay ws=2u side=2.9u $ 1 ns
xcoarsewait3 coarse_wait2 coarse_wait3 vbn vdd vss pd_rise_delay ws=2u side=2.9u $ 1 ns
xcoarsestrobe coarse_wait3 coarse_start strobe_coarse_n vdd vss pd_nand2

* fine closes after coarse opens
xfinestart phase2_n coarse fine_start vdd vss pd_nor2
xfineline fine_start fine fine_b vdd vss pd_line_pair wn=10u wp=30u $ 500 fF in 0.3 ns at ss_cold

* fine strobe 5.5 ns after fine
xfinewait1 fine_start fine_wait1 vbn vdd vss pd_rise_delay ws=2u side=2.28u $ 1 ns, also ends equalise
xfinewait2 fine_wait1 fine_wait2 vbn vdd vss pd_rise_delay ws=2u side=3.15u $ 1.125 ns
xfinewait3 fine_wait2 fine_wait3 vbn vdd vss pd_rise_delay ws=2u side=3.15u $ 1.125 ns
xfinewait4 fine_wait3 fine_wait4 vbn vdd vss pd_rise_delay ws=2u side=3.15u $ 1.125 ns
xfinewait5 fine_wait4 fine_wait5 vbn vdd vss pd_rise_delay ws=2u side=3.15u $ 1.125 ns
xfinestrobe fine_wait5 fine_start strobe_fine_n vdd vss pd_nand2

* strobe
xstrobeon strobe_coarse_n strobe_fine_n strobe_on vdd vss pd_nand2
xstrobeline strobe_on strobe vdd vss pd_line wn=7u wp=21u $ 350 fF in 0.3 ns at ss_cold

* equalise from 1 ns after the coarse strobe to 1 ns after fine
xequalisecoarse strobe_coarse_n strobe_coarse vdd vss pd_inv
xequalisewait strobe_coarse equalise_late vbn vdd vss pd_rise_delay ws=2u side=2.41u $ 1 ns
xequalisehold phase2_n fine_wait1 equalise_hold vdd vss pd_nor2
xequaliseoff equalise_late equalise_hold equalise_off vdd vss pd_nor2
xequaliseon equalise_off equalise_on vdd vss pd_inv
xequaliseline equalise_on equalise equalise_b vdd vss pd_line_pair wn=4u wp=12u $ 200 fF in 0.3 ns at ss_cold

.ends phase_driver

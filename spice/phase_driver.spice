* phase_driver

* inverter
* Split wide devices into fingers of 5 um or less, because single fingers wider than about 10 um lose drive in the kit's model.
.subckt pd_inv in out vdd vss wn=0.5u wp=1u
.param ngn={ceil(wn/5u-1e-3)} ngp={ceil(wp/5u-1e-3)}
.param ndn={floor((ngn+1)/2)} ndp={floor((ngp+1)/2)}
xn out in vss vss sg13_lv_nmos w={wn} l=0.13u ng={ngn} ad={ndn*wn/ngn*0.34u} as={(ngn+1-ndn)*wn/ngn*0.34u} pd={ndn*2*(wn/ngn+0.34u)} ps={(ngn+1-ndn)*2*(wn/ngn+0.34u)}
xp out in vdd vdd sg13_lv_pmos w={wp} l=0.13u ng={ngp} ad={ndp*wp/ngp*0.34u} as={(ngp+1-ndp)*wp/ngp*0.34u} pd={ndp*2*(wp/ngp+0.34u)} ps={(ngp+1-ndp)*2*(wp/ngp+0.34u)}
.ends pd_inv

* long-channel inverter, one stage of the az2 gap
.subckt pd_slow in out vdd vss length=0.46u
xn out in vss vss sg13_lv_nmos w=0.3u l={length} as=0.1p ad=0.1p ps=1.28u pd=1.28u $ long channel sets the stage delay
xp out in vdd vdd sg13_lv_pmos w=0.6u l={length} as=0.2p ad=0.2p ps=1.88u pd=1.88u $ twice the nmos balances rise and fall
.ends pd_slow

* two-input nand
.subckt pd_nand2 a b out vdd vss wn=1u wp=1u
xna out a mid vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ twice the inverter, two in series
xnb mid b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ twice the inverter, two in series
xpa out a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ same as the inverter
xpb out b vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ same as the inverter
.ends pd_nand2

* two-input nor
.subckt pd_nor2 a b out vdd vss wn=0.5u wp=2u
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ same as the inverter
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ same as the inverter
xpa mid a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ twice the inverter, two in series
xpb out b mid vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ twice the inverter, two in series
.ends pd_nor2

* three-input nor
.subckt pd_nor3 a b c out vdd vss wn=0.5u wp=3u
xna out a vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ same as the inverter
xnb out b vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ same as the inverter
xnc out c vss vss sg13_lv_nmos w={wn} l=0.13u as={wn*0.34u} ad={wn*0.34u} ps={2*(wn+0.34u)} pd={2*(wn+0.34u)} $ same as the inverter
xpa upper a vdd vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ three times the inverter, three in series
xpb lower b upper vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ three times the inverter, three in series
xpc out c lower vdd sg13_lv_pmos w={wp} l=0.13u as={wp*0.34u} ad={wp*0.34u} ps={2*(wp+0.34u)} pd={2*(wp+0.34u)} $ three times the inverter, three in series
.ends pd_nor3

* latch, transparent while open is high
.subckt pd_latch d q q_b open open_b vdd vss wn=0.5u wp=1u
xtn d open store vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u $ input gate, same as the inverter
xtp d open_b store vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u $ input gate, same as the inverter
xhold store q_b vdd vss pd_inv wn={wn} wp={wp}
xkeepn keep q_b vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ keeper, weaker than the input gate
xkeepp keep q_b vdd vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ keeper, weaker than the input gate
xfn keep open_b store vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ keeper gate, minimum
xfp keep open store vdd sg13_lv_pmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u $ keeper gate, minimum
xout q_b q vdd vss pd_inv
.ends pd_latch

* line driver with complement
.subckt pd_line_pair in out out_b vdd vss wn=10u wp=30u
xtn in vdd pass vss sg13_lv_nmos w={wn/10} l=0.13u as={wn/10*0.34u} ad={wn/10*0.34u} ps={2*(wn/10+0.34u)} pd={2*(wn/10+0.34u)} $ pass gate matches the delay of the extra inverter of out_b
xtp in vss pass vdd sg13_lv_pmos w={wn/10} l=0.13u as={wn/10*0.34u} ad={wn/10*0.34u} ps={2*(wn/10+0.34u)} pd={2*(wn/10+0.34u)} $ pass gate matches the delay of the extra inverter of out_b
xa1 pass true1 vdd vss pd_inv wn={wn/4} wp={wp/4} $ taper of about 4, pmos three times nmos
xa2 true1 out vdd vss pd_inv wn={wn} wp={wp}
xb1 in comp1 vdd vss pd_inv wn={wn/16} wp={wp/16} $ taper of about 4, pmos three times nmos
xb2 comp1 comp2 vdd vss pd_inv wn={wn/4} wp={wp/4} $ taper of about 4
xb3 comp2 out_b vdd vss pd_inv wn={wn} wp={wp}
.ends pd_line_pair

* line driver
.subckt pd_line in out vdd vss wn=7u wp=21u
xa1 in stage1 vdd vss pd_inv wn={wn/4} wp={wp/4} $ taper of about 4, pmos three times nmos
xa2 stage1 out vdd vss pd_inv wn={wn} wp={wp}
.ends pd_line

.subckt phase_driver clk clk_buf enable_track enable_coarse enable_fine enable_reference
+ sample sample_b coarse coarse_b fine fine_b az1 az1_b az2 az2_b equalise equalise_b strobe vdd vss

* clock buffer
xclock1 clk clock_n vdd vss pd_inv wn=2u wp=4u $ about 30 fF of latches and gates
xclock2 clock_n clock_p vdd vss pd_inv wn=2u wp=4u $ about 30 fF of latches and gates
xclock3 clock_n clk_buf vdd vss pd_inv wn=1u wp=2u $ 20 fF of control clock input

* hold the enables
* Latches open while the window's clock phase is off, so an enable never reaches a window mid-phase.
xlatchcoarse enable_coarse coarse_held coarse_held_b clock_p clock_n vdd vss pd_latch
xlatchequalise enable_coarse equalise_held equalise_held_b clock_n clock_p vdd vss pd_latch
xlatchfine enable_fine fine_held fine_held_b clock_n clock_p vdd vss pd_latch

* gate the strobe windows
xstrobecoarse clock_n coarse_held strobe_coarse_n vdd vss pd_nand2 wn=2u wp=2u $ fanout of about 3
xstrobefine clock_p fine_held strobe_fine_n vdd vss pd_nand2 wn=2u wp=2u $ fanout of about 3
xstrobeon strobe_coarse_n strobe_fine_n strobe_on vdd vss pd_nand2 wn=3u wp=3u $ fanout of about 4
xstrobeline strobe_on strobe vdd vss pd_line wn=7u wp=21u $ 350 fF in 0.3 ns at ss_cold

* gate the equalise window
xequalisegate clock_n equalise_held_b equalise_on vdd vss pd_nor2 wn=1u wp=4u $ fanout of about 3
xequaliseline equalise_on equalise equalise_b vdd vss pd_line_pair wn=4u wp=12u $ 200 fF in 0.3 ns at ss_cold

* track from falling edge to falling edge
xtrackmaster enable_track track_master track_master_b clock_p clock_n vdd vss pd_latch
xtrackslave track_master track track_b clock_n clock_p vdd vss pd_latch wn=1u wp=2u $ track_b drives the az1 gate directly

* reference window from the rising edge in state 2
xreferencemaster enable_reference reference_master reference_master_b clock_n clock_p vdd vss pd_latch
xreferenceslave reference_master reference reference_b clock_p clock_n vdd vss pd_latch

* open the window on the clock edge itself
* The master's output gated by the clock leads the slave's output by its latch delay, and the slave
* holds the window once the clock falls.
xreferenceearly clock_p reference_master reference_early_n vdd vss pd_nand2 wn=1u wp=1u
xreferencenow reference_early_n reference_b reference_now vdd vss pd_nand2 wn=3u wp=3u $ fanout of about 3
xreferencenowb reference_now reference_now_b vdd vss pd_inv wn=1.5u wp=3u

* open az1 as tracking ends
* az1 closes only once sample has closed.
xaz1gate track_b sample_b az1_on vdd vss pd_nor2 wn=1.5u wp=4.5u $ fanout of about 3
xaz1copy track_b sample_b az1_early vdd vss pd_nor2 $ keeps the gap chain off the az1 line's input
xaz1line az1_on az1 az1_b vdd vss pd_line_pair wn=6u wp=18u $ 200 fF in 0.2 ns at ss_cold

* delay az2 behind az1
* Trim the gap with gap_length, which it follows roughly as the square.
.param gap_length=0.46u
xgap1 az1_early gap1 vdd vss pd_slow length={gap_length}
xgap2 gap1 gap2 vdd vss pd_slow length={gap_length}
xgap3 gap2 gap3 vdd vss pd_slow length={gap_length}
xgap4 gap3 gap4 vdd vss pd_slow length={gap_length}
xgap5 gap4 gap5 vdd vss pd_slow length={gap_length}
xgap6 gap5 gap6 vdd vss pd_slow length={gap_length}
xgap7 gap6 gap7 vdd vss pd_slow length={gap_length}
xgap8 gap7 gap8 vdd vss pd_slow length={gap_length}
xgap9 gap8 gap9 vdd vss pd_slow length={gap_length}
xgap10 gap9 gap10 vdd vss pd_slow length={gap_length}
xgap11 gap10 gap11 vdd vss pd_slow length={gap_length}
xgap12 gap11 gap12 vdd vss pd_slow length={gap_length}

* open az2 at the end of the gap
* az2 closes with az1, so stage 2 autozeroes for the whole track window.
xaz2gate az1_early gap12 az2_off vdd vss pd_nor2 wn=1u wp=4u $ fanout of about 3
xaz2line az2_off az2_b az2 vdd vss pd_line_pair wn=6u wp=18u $ 200 fF in 0.2 ns at ss_cold
xaz2on az2_off az2_on vdd vss pd_inv

* open sample after az2, close it after fine
xsamplehold track az2_on sample_hold vdd vss pd_nor2 wn=0.75u wp=3u
xsamplegate sample_hold fine sample_on vdd vss pd_nor2 wn=1.5u wp=6u $ fanout of about 4
xsampleline sample_on sample sample_b vdd vss pd_line_pair wn=15u wp=45u $ 750 fF in 0.3 ns at ss_cold

* connect the taps after sample, until the reference window
xcoarsegate reference_now track sample coarse_on vdd vss pd_nor3 wn=2.25u wp=13.5u $ fanout of about 4 with the fine gate
xcoarseline coarse_on coarse coarse_b vdd vss pd_line_pair wn=24u wp=72u $ 1.2 pF in 0.3 ns at ss_cold

* connect vr1 and vr2 after coarse, until tracking
* The gate follows the coarse line's input, not its output, so the references get about 0.4 ns more.
* The fine line is the same driver under a heavier load, and a switch turns off early in its gate's
* edge and on late, so coarse is still off before fine is on.
xfinegate reference_now_b track coarse_on fine_on vdd vss pd_nor3 wn=2.25u wp=13.5u $ fanout of about 4
xfineline fine_on fine fine_b vdd vss pd_line_pair wn=24u wp=72u $ 1.2 pF in 0.3 ns at ss_cold

.ends phase_driver

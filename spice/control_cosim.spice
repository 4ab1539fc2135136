* espsub control, d_cosim view

.subckt control_cosim rst_n clk dout1 dout2 dout3 dout4 dout5 dout6 dout7
+ enable_track enable_coarse enable_fine enable_reference sel0 sel1 sel2 sel3 sel4 sel5 sel6 sel7
+ code0 code1 code2 code3 code4 code5 valid vdd vss delay=100p

* Sense the inputs
* Bits are listed MSB first, because d_cosim binds the first node
* to the top bit of in_vec and out_vec.
asense [rst_n clk dout7 dout6 dout5 dout4 dout3 dout2 dout1]
+ [rst_n_d clk_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d] sense
.model sense adc_bridge in_low={vdd/2} in_high={vdd/2}
+ rise_delay=100p fall_delay=100p

* Run the Verilated control
acontrol [rst_n_d clk_d dout7_d dout6_d dout5_d dout4_d dout3_d dout2_d dout1_d]
+ [enable_track_d enable_coarse_d enable_fine_d enable_reference_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ code5_d code4_d code3_d code2_d code1_d code0_d valid_d] control
.model control d_cosim simulation="$ROOT/build/control/espsub_control_cosim.so"
+ delay={delay}

* Drive the outputs
adrive [enable_track_d enable_coarse_d enable_fine_d enable_reference_d
+ sel7_d sel6_d sel5_d sel4_d sel3_d sel2_d sel1_d sel0_d
+ code5_d code4_d code3_d code2_d code1_d code0_d valid_d]
+ [enable_track enable_coarse enable_fine enable_reference sel7 sel6 sel5 sel4 sel3 sel2 sel1 sel0
+ code5 code4 code3 code2 code1 code0 valid] drive
.model drive dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2}
+ t_rise=100p t_fall=100p

.ends control_cosim

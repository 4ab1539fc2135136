# espsub control routed timing and power

set results $::env(FLOW_RESULTS)
set libraries $::env(FLOW_HOME)/platforms/ihp-sg13g2/lib

# Load the routed control at both corners
read_db $results/6_final.odb
define_corners slow fast typical
read_liberty -corner slow $libraries/sg13g2_stdcell_slow_1p08V_125C.lib
read_liberty -corner fast $libraries/sg13g2_stdcell_fast_1p32V_m40C.lib
read_liberty -corner typical $libraries/sg13g2_stdcell_typ_1p20V_25C.lib
read_sdc $::env(FLOW_SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef

# Report the worst slacks
foreach corner {slow fast} {
  puts "figure setup_slack_${corner}_ns [sta::worst_slack -corner $corner -max]"
  puts "figure hold_slack_${corner}_ns [sta::worst_slack -corner $corner -min]"
}
report_checks -path_delay max -corner slow -format full_clock_expanded
report_checks -path_delay min -corner fast -format full_clock_expanded

# Time each window output at the slow corner
# The output delay stands in for the rest of the period, so the arrival at the port is the clock to output.
foreach port [get_ports {sel[*] enable_*}] {
  set name [get_full_name $port]
  set path [find_timing_paths -to $port -path_delay max -corner slow]
  set points [get_property $path points]
  puts "figure clock_to_output $name [get_property [lindex $points end] arrival]"
}

# Estimate power at the typical corner
# The slices toggle dout about once a frame, and rst_n stays high while the converter runs.
set_power_activity -input -activity 0.25
set_power_activity -input_ports [get_ports rst_n] -activity 0
report_power -corner typical


# Time the coarse decision with its strobe gate delay at 55% duty
# The coarse strobe rises a gate delay after the falling edge (0.46 ns at ss_cold, phase bench), and
# at 55% duty that edge comes 0.5 ns late. The constraints above leave both out, so this slack is
# reported on its own and is not in the worst setup slack.
set_input_delay -clock clk -clock_fall -max [expr {4.0 + 0.46 + 0.5}] [get_ports {dout[*]}]
set path [find_timing_paths -from [get_ports {dout[*]}] -to [get_cells {coarse_*}] -path_delay max -corner slow]
puts "figure coarse_setup_slack_55_ns [get_property $path slack]"
report_checks -from [get_ports {dout[*]}] -to [get_cells {coarse_*}] -path_delay max -corner slow -format full_clock_expanded

# Time sel with the same late decision
# A decision that reaches a coarse latch after it opens borrows time, and sel moves that much later.
foreach port [get_ports {sel[*]}] {
  set name [get_full_name $port]
  set path [find_timing_paths -to $port -path_delay max -corner slow]
  set points [get_property $path points]
  puts "figure clock_to_output_55 $name [get_property [lindex $points end] arrival]"
}

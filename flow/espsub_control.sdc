# espsub control constraints

set period 10.0
create_clock -name clk -period $period [get_ports clk]

# Derate every cell and net by 5%
set_timing_derate -early 0.95
set_timing_derate -late 1.05

# Drive the inputs and load the outputs
set inputs [get_ports {rst_n dout[*]}]
set_driving_cell -lib_cell sg13g2_buf_4 -pin X $inputs
set_load 0.02 [all_outputs]

# Bound clock to output
# The tap select and the window enables must settle within 2 ns of the rising edge at the slow
# corner, so that the vr buses get 8 ns before the fine strobe. The code and valid are held to the same.
set clock_to_output 2.0
set_output_delay -clock clk -max [expr {$period - $clock_to_output}] [all_outputs]
set_output_delay -clock clk -min 0.0 [all_outputs]

# Time the slices' decisions
# The coarse strobe opens at the falling edge and the fine strobe at the rising edge, and a decision
# takes up to 4 ns, so dout is launched from both edges.
set dout [get_ports {dout[*]}]
set_input_delay -clock clk -clock_fall -max 4.0 $dout
set_input_delay -clock clk -clock_fall -min 0.0 -add_delay $dout
set_input_delay -clock clk -max 4.0 -add_delay $dout
set_input_delay -clock clk -min 0.0 -add_delay $dout

# Load each decision into its own registers only
# The coarse latches are open only while the clock is high in state 2, after the coarse strobe, and
# the code registers load at the end of state 3, after the fine strobe. Their enables hold them at
# every other edge.
set_false_path -rise_from [get_clocks clk] -through $dout -to [get_cells {coarse_*}]
set_false_path -fall_from [get_clocks clk] -through $dout -to [get_cells {code*}]

# Drop the hold checks on the edge that launches each decision
# The timer closes the coarse latches at every falling edge and loads the code registers at every
# rising edge. The latches' gate is low in state 1, when the coarse decision is launched, and they
# close at the falling edge in state 2, 5 ns before the fine strobe moves dout. The code registers'
# enable is low in state 3, when the fine decision is launched, and they load at the rising edge in
# state 0, 15 ns before the coarse strobe moves dout. Hold buffers on dout would also delay the
# coarse latches' data past their opening edge.
set_false_path -hold -fall_from [get_clocks clk] -through $dout -to [get_cells {coarse_*}]
set_false_path -hold -rise_from [get_clocks clk] -through $dout -to [get_cells {code*}]

# Release reset synchronously
# rst_n comes from a register on the same clock, whose own clock to output is held under 2 ns, so
# its release is timed by the recovery and removal checks of every register.
set_input_delay -clock clk -max 2.0 [get_ports rst_n]
set_input_delay -clock clk -min 0.0 [get_ports rst_n]

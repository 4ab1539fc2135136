# espsub control in the stock flow

export DESIGN_NAME = espsub_control
export DESIGN_NICKNAME = espsub_control
export PLATFORM = ihp-sg13g2

export VERILOG_FILES = $(ESPSUB_ROOT)/rtl/espsub_control.sv
export SDC_FILE = $(ESPSUB_ROOT)/flow/espsub_control.sdc
export SYNTH_HDL_FRONTEND = slang

# Give ABC its delay target
# The flow reads the period from the SDC's text, where it is a variable, and sel must settle within
# 2 ns of the rising edge through the clock gate, the coarse latches and their decode.
export ABC_CLOCK_PERIOD_IN_PS = 1000

# Repair both corners
# The stock flow repairs only its default corner unless both are listed.
export CORNERS = slow fast
export HOLD_SLACK_MARGIN = 0.05
export SETUP_SLACK_MARGIN = 0.05

# Floorplan
export CORE_UTILIZATION = 30
export PLACE_DENSITY = 0.6

# Clock tree within the fanout limit, of the smallest buffers that meet timing
# The Liberty's fanout limit of 8 binds the clock tree too. The control's clock runs at 100 MHz into
# 10 registers and two gated trees, so every buffer of its tree toggles at the full rate and draws
# supply power in proportion to its size. The tree takes sg13g2_buf_2, which meets timing, in place
# of the inferred buf_4 and buf_8, with no dummy loads for balancing and no delay buffers for the
# clock gates' insertion delay.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -distance_between_buffers 100 \
	-sink_clustering_size 8 -sink_clustering_max_diameter 100 -dont_use_dummy_load \
	-buf_list sg13g2_buf_2 -root_buf sg13g2_buf_2 -no_insertion_delay

# No buffers on the ports
# Each port is a short wire to a phase driver, mux or output driver, and the stock flow's input and
# output buffers drew power at every toggle for nothing that timing needs.
export DONT_BUFFER_PORTS = 1

# Routing grid on the cells' own pitch
export MAKE_TRACKS = $(ESPSUB_ROOT)/flow/make_tracks.tcl
export FASTROUTE_TCL = $(ESPSUB_ROOT)/flow/fastroute.tcl

# Fill gaps without decap cells
export FILL_CELLS = sg13g2_fill_1 sg13g2_fill_2

# Space the pins 2 um apart
# At the default spacing clk sat two tracks beside rst_n at the right edge, and the detailed router
# spent about 300 s of CPU on a short between clk and VDD next to its pin before it cleared it.
export PLACE_PINS_ARGS = -min_distance 2

# espsub build

VLNGGEN_SCRIPT := /usr/local/share/ngspice/scripts/vlnggen
CONTROL_SOURCES := rtl/espsub_control.sv rtl/espsub_control_cosim.sv
CONTROL_DIR := build/control
CONTROL_LIBRARY := $(CONTROL_DIR)/espsub_control_cosim.so
PYTHON_EXE ?= /opt/eda/bin/python3

# Keep the caller's compiler flags out of Verilator's make, because gcc 12
# miscompiles the model under -march=native on some hosts.
unexport CFLAGS CXXFLAGS CPPFLAGS OPT OPT_FAST OPT_SLOW OPT_GLOBAL

.PHONY: all control layout extract logic flow lint sim test datasheet crossings clean

CONFIG := signoff/espsub.toml
SINE_RUN := build/signoff/espsub.sim.sine/spec/sine/tt_part_0.0

all: control logic

control: $(CONTROL_LIBRARY)

# Build the d_cosim library
# vlnggen names its output after the first argument ending in .v and
# ignores .sv files, so the wrapper is passed through a .v link.
$(CONTROL_LIBRARY): $(CONTROL_SOURCES) $(VLNGGEN_SCRIPT)
	rm -rf $(CONTROL_DIR)
	mkdir -p $(CONTROL_DIR)
	ln -s ../../rtl/espsub_control_cosim.sv $(CONTROL_DIR)/espsub_control_cosim.v
	cd $(CONTROL_DIR) && ngspice vlnggen -- --timescale 1ns/1ps \
		--top-module espsub_control_cosim \
		../../rtl/espsub_control.sv espsub_control_cosim.v 2>&1 | tee vlnggen.log
	@test -s $@ || { echo "error: vlnggen did not produce $@"; exit 1; }
	@if grep -q -- '-march=native' $(CONTROL_DIR)/vlnggen.log; then \
		echo "error: -march=native in the control build"; rm -f $@; exit 1; fi

# Build the control's testbench and reset test
LOGIC_DIR := build/logic
LOGIC_BENCH := $(LOGIC_DIR)/bench/control_bench
RESET_TEST := $(LOGIC_DIR)/control_reset.vvp

logic: $(LOGIC_BENCH) $(RESET_TEST)

$(LOGIC_BENCH): rtl/espsub_control.sv benches/control_bench.sv
	rm -rf $(LOGIC_DIR)/bench
	mkdir -p $(LOGIC_DIR)
	verilator --binary --timing --timescale 1ns/1ps --no-sched-zero-delay -j 2 \
		--top-module control_bench -Mdir $(LOGIC_DIR)/bench -o control_bench $^ > $(LOGIC_DIR)/verilator.log 2>&1 \
		|| { cat $(LOGIC_DIR)/verilator.log; exit 1; }

$(RESET_TEST): rtl/espsub_control.sv benches/control_reset.sv
	mkdir -p $(LOGIC_DIR)
	iverilog -g2012 -s control_reset -o $@ $^

# Take the control through the stock OpenROAD flow, and write the routed control's transistor view
# signoff's flow bench times the routed control, and the sine bench runs the view for its power.
FLOW_VIEW := build/flow/espsub_control_routed.spice

flow: $(FLOW_VIEW)

$(FLOW_VIEW): rtl/espsub_control.sv flow/config.mk flow/espsub_control.sdc flow/make_tracks.tcl \
		flow/fastroute.tcl flow/run.py flow/spice_view.py
	python3 flow/run.py route

# Draw the comparator slice
layout:
	PYTHONPYCACHEPREFIX=build/pycache $(PYTHON_EXE) layout/comparator_slice.py --gds build/gds/comparator_slice.gds

# Extract the drawn slice, then merge its parallel fingers for the benches that hold it
# signoff extract takes Magic's extraction from the slice's own configuration, which names no
# extracted netlist of the project's; espsub's configuration names the merged one.
EXTRACTED := build/extracted/comparator_slice.spice
MERGED := build/extracted/comparator_slice_merged.spice

extract: layout
	signoff extract signoff/comparator_slice.toml comparator_slice
	@head -1 $(EXTRACTED) | grep -q 'extracted by Magic' || { echo "error: $(EXTRACTED) is not Magic's extraction"; exit 1; }
	python3 layout/merge_parallel.py $(EXTRACTED) $(MERGED)

# Lint the control
lint:
	verilator --lint-only -Wall rtl/espsub_control.sv
	verilator --lint-only -Wall --timescale 1ns/1ps \
		--top-module espsub_control_cosim $(CONTROL_SOURCES)

# Run part 0 of the sine at typical, with the extracted slice, and plot it
# signoff sim exits non-zero while the row is missed; the plot is drawn either way, and fails if the
# run left no table.
sim: control extract flow
	-signoff sim $(CONFIG) sine --corner tt --at part=0
	python3 -m espsub.plot $(SINE_RUN)/sine.txt doc/sine_tt.png "sine bench, tt, part 0, extracted slice"

# Run the tests, then the whole sign-off of every configuration, and show what is still open
# The slice's own run is mostly one decision bench, so it runs beside the converter's run and its
# output follows once both have ended.
test: control extract flow
	python3 -m pytest -q tests
	mkdir -p build
	status=0; \
	echo "== signoff run signoff/comparator_slice.toml (beside the next run)"; \
	signoff run signoff/comparator_slice.toml > build/signoff_comparator_slice.log 2>&1 & slice=$$!; \
	echo "== signoff run signoff/espsub.toml"; \
	signoff run signoff/espsub.toml || status=1; \
	wait $$slice || status=1; \
	echo "== signoff run signoff/comparator_slice.toml"; cat build/signoff_comparator_slice.log; \
	echo "== signoff/pending"; cat signoff/pending; exit $$status

# Write the datasheet's tables and curves from the whole run that `make test` leaves
# Name that run in DATASHEET_RUN_LABEL.
DATASHEET_RUN := build/signoff/espsub/spec
DATASHEET_RUN_LABEL ?= whole run of commit $(shell git rev-parse --short HEAD)

datasheet:
	python3 -m espsub.datasheet --limits signoff/espsub.limits.toml --limits signoff/espsub.toml \
		--run "$(DATASHEET_RUN_LABEL)=$(DATASHEET_RUN)/values.csv" --output doc/performance.rst \
		--offset-runs $(DATASHEET_RUN) $(DATASHEET_RUN) --offset-output doc/offset_sigma.rst \
		--offset-labels "the model bench of the $(DATASHEET_RUN_LABEL)" "the $(DATASHEET_RUN_LABEL)"
	python3 -m espsub.figures linearity $(DATASHEET_RUN)/model/tt/parameters.json \
		--output doc/model_linearity.png --title "model, tt, 200 instances"
	python3 -m espsub.figures spectrum $(DATASHEET_RUN)/model/tt/parameters.json \
		--output doc/model_spectrum.png --title "model, tt, median instance"
	python3 -m espsub.figures decision $(DATASHEET_RUN)/decision/ss_cold/decision.txt \
		--window 83e-9,95e-9 --output doc/decision_ss_cold.png --title "decision bench, ss_cold, 3.9 mV, extracted slice"
	python3 -m espsub.figures power $(DATASHEET_RUN)/sine/tt_part_0/post.log \
		$(DATASHEET_RUN)/loop/tt/run.log $(DATASHEET_RUN)/startup/tt/run.log \
		--output doc/power_blocks.png --title "power by block, tt, 1.2 V"

# Run each block's shortest bench and the select-step part at the crossing corners, outside CI
crossings: control extract
	sh crossings/run.sh

clean:
	rm -rf build

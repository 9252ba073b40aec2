# cam_ctrl on sky130hd, for the stock OpenROAD flow (run by scripts/flow.tcl)

PROJECT_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)
SKY130_LIB_DIR = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = cam_ctrl
export DESIGN_NICKNAME = cam_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(PROJECT_DIR)/rtl/cam_ctrl.sv
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE = $(PROJECT_DIR)/flow/cam_ctrl.sdc
export CAM_CTRL_SDC = $(SDC_FILE)

# corners
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# The four-input OR and NOR take 0.9 ns or more at the slow corner, and the majority gate 0.75 to 1.2 ns in
# the voters of the write outputs, so synthesis builds them from smaller gates
SLOW_GATES = or4 or4b or4bb nor4 nor4b nor4bb maj3
export DONT_USE_CELLS += $(foreach cell,$(SLOW_GATES),$(foreach size,1 2 4,sky130_fd_sc_hd__$(cell)_$(size)))

# floorplan and placement. The ports are not buffered, because match has 0.25 ns from its pin into the
# capture flip-flops and an input buffer takes about 0.2 ns of it at the slow corner.
export DONT_BUFFER_PORTS = 1
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing is repaired once the clock tree is built, against the port budgets that follow it
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl
export PRE_FLOORPLAN_TCL = $(PROJECT_DIR)/flow/pre_floorplan.tcl

# The stock CTS arguments, with the tree built without non-default rules, because repair_timing after the
# tree otherwise stops with ODB-0445. Only clk gets a tree, so the latch set nets stay unbuffered, and
# larger clusters save about 80 ps of tree latency at the slow corner.
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none -clk_nets clk \
	-sink_clustering_size 30 -sink_clustering_max_diameter 200

export OR_SEED = 1

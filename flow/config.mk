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

# The four-input OR and NOR take 0.9 ns or more at the slow corner, and synthesis put one on pre_n. Without
# them pre_n maps to two-input gates, which gains about 0.5 ns there.
WIDE_OR = or4 or4b or4bb nor4 nor4b nor4bb
export DONT_USE_CELLS += $(foreach cell,$(WIDE_OR),$(foreach size,1 2 4,sky130_fd_sc_hd__$(cell)_$(size)))

# floorplan and placement
export CORE_UTILIZATION = 40
export PLACE_DENSITY = 0.60

# Timing is repaired once the clock tree is built, against the port budgets that follow it
export HOLD_SLACK_MARGIN = 0.05
export SKIP_CTS_REPAIR_TIMING = 1
export POST_CTS_TCL = $(PROJECT_DIR)/flow/post_cts.tcl

export OR_SEED = 1

# ibahold_ctrl on sky130hd

CTRL_FLOW_DIR := $(abspath $(dir $(lastword $(MAKEFILE_LIST))))
CTRL_ROOT := $(abspath $(CTRL_FLOW_DIR)/../../..)
SKY130HD_LIB := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME = ibahold_ctrl
export DESIGN_NICKNAME = ibahold_ctrl
export PLATFORM = sky130hd

export VERILOG_FILES = $(CTRL_ROOT)/rtl/ibahold_ctrl.sv
export SDC_FILE = $(CTRL_FLOW_DIR)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang

# Repair both corners in one run
export CORNERS = slow fast
export SLOW_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(SKY130HD_LIB)/sky130_fd_sc_hd__ff_n40C_1v95.lib
export HOLD_SLACK_MARGIN = 0.1

# Floorplan
# The core is set by hand, because a core sized from utilization would be narrower than one met4 strap pitch.
export DIE_AREA = 0 0 80 80
export CORE_AREA = 5.52 5.44 74.52 73.44
export PLACE_DENSITY = 0.5

# Run settings
export NUM_CORES = 2
export OR_SEED = 17

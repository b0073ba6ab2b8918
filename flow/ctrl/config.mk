CTRL_FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
CTRL_ROOT     := $(abspath $(CTRL_FLOW_DIR)/../..)
CTRL_LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = negpump_ctrl
export DESIGN_NICKNAME = negpump_ctrl
export PLATFORM        = sky130hd

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(CTRL_ROOT)/rtl/negpump_ctrl.sv
export SDC_FILE           = $(CTRL_FLOW_DIR)/constraint.sdc

# VCCD spans 1.6 to 1.95 V. The slow corner is ss at 1.60 V and 100 C, the
# hottest slow view that the PDK ships, and the fast one is ff at 1.95 V and
# -40 C.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ss_100C_1v60.lib
export FAST_LIB_FILES = $(CTRL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.1

# floorplan
export DIE_AREA  = 0 0 60 60
export CORE_AREA = 5.52 5.44 54.74 54.4
export PLACE_DENSITY = 0.5

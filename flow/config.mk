# ==============================================================================
# config.mk  OpenROAD flow settings of gopiq_cal on sky130hd
# ==============================================================================
FLOW_DESIGN_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
PROJECT_DIR     := $(abspath $(FLOW_DESIGN_DIR)/..)
CELL_LIB_DIR     = $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

# Design
export DESIGN_NAME   = gopiq_cal
export PLATFORM      = sky130hd
export VERILOG_FILES = $(PROJECT_DIR)/rtl/gopiq_cal.sv
export SDC_FILE      = $(FLOW_DESIGN_DIR)/gopiq_cal.sdc

# Yosys's own reader keeps the signed counts as signed ports in the netlist,
# which OpenSTA's Verilog reader rejects. slang writes them as plain vectors.
export SYNTH_HDL_FRONTEND = slang

# Outputs
# FLOW_HOME is read-only, so every result, log and report lands in build/flow.
export WORK_HOME    ?= $(PROJECT_DIR)/build/flow
export FLOW_VARIANT ?= base

# Corners
# At 1.60 V the cold ss view times slower than ss_100C_1v60 on this logic,
# so it stands for the slow corner.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(CELL_LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

# Floorplan and placement
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export PLACE_DENSITY     = 0.55

# Timing repair
# Hold is repaired to 0.1 ns, so that it stays positive under the 5% derate
# of the final timing.
export HOLD_SLACK_MARGIN  = 0.1
export SETUP_SLACK_MARGIN = 0.5

# Machine
export NUM_CORES = 2

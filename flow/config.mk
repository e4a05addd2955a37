# ----------------------------------------------------------------------------
# config.mk    stock-flow settings of the sequencer
# ----------------------------------------------------------------------------

FLOW_DIR := $(abspath $(dir $(DESIGN_CONFIG)))
LIB_DIR  := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = sequencer
export DESIGN_NICKNAME = sequencer
export PLATFORM        = sky130hd

export VERILOG_FILES = $(FLOW_DIR)/../rtl/sequencer.sv
export SDC_FILE      = $(FLOW_DIR)/sequencer.sdc

# both corners repaired, each from its own Liberty
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(LIB_DIR)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export CORE_UTILIZATION  = 35
export PLACE_DENSITY     = 0.60
export HOLD_SLACK_MARGIN = 0.05
export TNS_END_PERCENT   = 100

# adders left to ABC, not mapped onto chains of half-adder cells
export ADDER_MAP_FILE :=

export PLATFORM         = asap7
export DESIGN_NAME      = navduo_logic
export DESIGN_NICKNAME  = navduo

FLOW_DIR := $(dir $(abspath $(lastword $(MAKEFILE_LIST))))
NAVDUO_RTL := $(FLOW_DIR)../rtl

export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES = $(NAVDUO_RTL)/navduo_pkg.sv \
                       $(filter-out $(NAVDUO_RTL)/navduo_pkg.sv,$(sort $(wildcard $(NAVDUO_RTL)/*.sv)))
export SDC_FILE      = $(FLOW_DIR)navduo.sdc

# synthesis on the slow library, timing and repair at both corners
export CORNER         = WC
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)

export CORE_UTILIZATION = 40
export PLACE_DENSITY    = 0.40

# hold repair aims past zero, because the fast corner sees the slow corner's
# repair and both clock trees come from separate ports
export HOLD_SLACK_MARGIN  = 15
export SETUP_SLACK_MARGIN = 10

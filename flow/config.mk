# Godwit-clock logic godwit_ctrl: the stock asap7 flow of OpenROAD-flow-scripts ($(FLOW_HOME))
export PLATFORM    = asap7
export DESIGN_NAME = godwit_ctrl
export GODWIT_ROOT ?= $(abspath $(dir $(DESIGN_CONFIG))/..)

export VERILOG_FILES      = $(sort $(wildcard $(GODWIT_ROOT)/rtl/*.sv))
export VERILOG_INCLUDE_DIRS = $(GODWIT_ROOT)/rtl
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(GODWIT_ROOT)/flow/godwit_ctrl.sdc
export GODWIT_SDC         = $(SDC_FILE)

# synthesis at the slow library
export CORNER = WC

# timing repair at both library corners; hold to 20 ps before extraction
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 20

# floorplan: at 40 % no routing layer is a fifth used
export CORE_UTILIZATION  = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.60

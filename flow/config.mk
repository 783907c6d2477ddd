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
# an even row count (flow/rows.tcl)
export POST_FLOORPLAN_TCL = $(GODWIT_ROOT)/flow/rows.tcl

# the platform's dont-use list, plus cells whose layout or pin access trips the flow's DRC deck:
# AO211x2 (GATE.ACTIVE.S.4 inside it); AND3x1, OR3x1, AOI21x1, OAI21x1 (M1.S.2, M1.S.6 and
# V1.S.4 where the router lands V1 on their pins); AO31x2 and AOI211x1 (a VIA12's M1 pad off the
# edge of a pin's bar, too near the cell's other M1: M1.S.2, M1.S.6); every flip-flop and latch
# but DFFLQNx1, and both tie cells (markers of their own, or V1.S.4 on their pins: kit_drc.py)
override export DONT_USE_CELLS = *x1p*_ASAP7* *xp*_ASAP7* SDF* ICG* \
  AO211x2_ASAP7_75t_R AND3x1_ASAP7_75t_R OR3x1_ASAP7_75t_R AOI21x1_ASAP7_75t_R OAI21x1_ASAP7_75t_R \
  AO31x2_ASAP7_75t_R AOI211x1_ASAP7_75t_R \
  DFFASRHQNx1_ASAP7_75t_R DFFHQN*_ASAP7_75t_R DFFHQx4_ASAP7_75t_R DFFLQx4_ASAP7_75t_R \
  DFFLQNx2_ASAP7_75t_R DFFLQNx3_ASAP7_75t_R DHL*_ASAP7_75t_R DLL*_ASAP7_75t_R \
  TIEHIx1_ASAP7_75t_R TIELOx1_ASAP7_75t_R

# clock roots without the tree's double-spacing rule: the pin placer does not know it, and fb's
# root wire broke M2 spacing to the port one track away
export CTS_ARGS = -sink_clustering_enable -repair_clock_nets -apply_ndr none

# supply grid whose vias the flow's DRC deck accepts (flow/pdn.tcl)
export PDN_TCL = $(GODWIT_ROOT)/flow/pdn.tcl

# signal and clock routing on M2 and M3 only: the deck's M4 tip-to-tip and parallel-run rules
# (M4.S.3, M4.S.5) are not in the technology LEF, so the router does not keep them
export MIN_ROUTING_LAYER     = M2
export MIN_CLK_ROUTING_LAYER = M2
export MAX_ROUTING_LAYER     = M3
export IO_PLACER_H           = M2
export IO_PLACER_V           = M3

# run-time copy of the technology LEF with V1 cut spacing by overlap (flow/tech_lef.py, written
# by flow/run.sh)
override export TECH_LEF = $(WORK_HOME)/objects/godwit_tech.lef

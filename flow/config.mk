# Predictor on sky130hd, stock ORFS flow

PREDICTOR_FLOW := $(abspath $(dir $(DESIGN_CONFIG)))
PREDICTOR_LIBS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib

export DESIGN_NAME     = predictor
export DESIGN_NICKNAME = predictor
export PLATFORM        = sky130hd

export VERILOG_FILES      = $(PREDICTOR_FLOW)/../rtl/predictor.sv
export SDC_FILE           = $(PREDICTOR_FLOW)/constraint.sdc
export SYNTH_HDL_FRONTEND = slang
export PREDICTOR_SDC      = $(SDC_FILE)
export POST_GLOBAL_ROUTE_TCL = $(PREDICTOR_FLOW)/restore_clock.tcl

export CORE_UTILIZATION = 30
export PLACE_DENSITY    = 0.6

# Repair at both timing corners. At 1.60 V the kit's cells are slower cold
# than at 100 C, so ss_n40C_1v60 is the slow end.
export CORNERS        = slow fast
export SLOW_LIB_FILES = $(PREDICTOR_LIBS)/sky130_fd_sc_hd__ss_n40C_1v60.lib
export FAST_LIB_FILES = $(PREDICTOR_LIBS)/sky130_fd_sc_hd__ff_n40C_1v95.lib

export HOLD_SLACK_MARGIN = 0.1

# ctrl through the stock flow on asap7

FLOW_FOLDER := $(patsubst %/,%,$(dir $(abspath $(lastword $(MAKEFILE_LIST)))))

export PLATFORM        = asap7
export DESIGN_NAME     = ctrl
export DESIGN_NICKNAME = ctrl

# Sources
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(sort $(wildcard $(FLOW_FOLDER)/../rtl/*.sv))
export SDC_FILE           = $(FLOW_FOLDER)/ctrl.sdc

# Corners
# Synthesis maps to the slow cells, and timing repair sees both ends.
export CORNER            = WC
export CORNERS           = slow fast
export SLOW_LIB_FILES    = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES    = $(BC_NLDM_LIB_FILES)
export HOLD_SLACK_MARGIN = 10

# Floorplan
# One site of padding on each side of every cell cuts pin access in global
# routing from about 100 s to 10 s, and the low density leaves room for it.
export CORE_UTILIZATION                   = 30
export CORE_ASPECT_RATIO                  = 1
export CORE_MARGIN                        = 1
export PLACE_DENSITY                      = 0.35
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 1
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Repair effort
# Setup repair after the clock tree takes the worst path and 5% of the failing
# endpoints, and the repair after global routing is left out. Full repair made
# those two steps 2 to 4 times as long and moved the slow corner's worst slack
# by 9 ps.
export SKIP_LAST_GASP          = 1
export TNS_END_PERCENT         = 5
export SKIP_INCREMENTAL_REPAIR = 1

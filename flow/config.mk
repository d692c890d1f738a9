export PLATFORM    = asap7
export DESIGN_NAME = dq_ctrl

PROJECT_ROOT := $(abspath $(dir $(lastword $(MAKEFILE_LIST)))/..)

# SOURCES
export SYNTH_HDL_FRONTEND = slang
export VERILOG_FILES      = $(PROJECT_ROOT)/rtl/dq_pkg.sv \
                            $(filter-out %/dq_pkg.sv,$(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv)))
export SDC_FILE           = $(PROJECT_ROOT)/flow/dq_ctrl.sdc

# CORNERS
# Synthesis maps against the slow library; placement, the tree and routing repair at both.
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# FLOORPLAN
# At 45 % and a placement density of 0.6 the detailed router left 3105 violations after its first
# pass and took about 17 minutes a pass on two cores, so the cells are spread wider.
export CORE_UTILIZATION  = 35
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN       = 2
export PLACE_DENSITY     = 0.45

# REPAIR
# Worst slack is repaired in full, total slack on the worst 5 % of endpoints only, to keep the run
# inside the time of a landing.
export HOLD_SLACK_MARGIN  = 10
export SETUP_SLACK_MARGIN = 5
export TNS_END_PERCENT    = 5
export SKIP_LAST_GASP     = 1

# ROUTING
# The detailed router stops after its second pass (iterations 0 and 1), for the same reason.
# Violations left are counted.
export DETAILED_ROUTE_END_ITERATION = 1

# Lane logic on ASAP7

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = lane_logic
export DESIGN_NICKNAME  = rivduo_lane_logic

export VERILOG_FILES      = $(sort $(wildcard $(PROJECT_ROOT)/rtl/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/lane_logic.sdc

# Synthesis at the slow library, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# A denser floorplan (50 or 60 %) or a top layer of M5 changed detailed route's
# time by less than the machine's load did, so the floorplan that routed clean stays
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Timing-driven global placement aborts in the timer's required-time pass
# (out-of-bounds in RequiredCmp::requiredsSave), so placement runs without it
# and timing is repaired after placement and the clock tree
export GPL_TIMING_DRIVEN = 0

# Skip the work that nothing reads
export SKIP_REPORT_METRICS = 1
export FILL_CELLS =

# Two threads unless run.sh or the caller sets NUM_CORES
export NUM_CORES ?= 2

# Lane logic on ASAP7

export PROJECT_ROOT := $(abspath $(dir $(DESIGN_CONFIG))/..)

export PLATFORM         = asap7
export DESIGN_NAME      = lane_logic
export DESIGN_NICKNAME  = rivduo_lane_logic

export RTL_DIR           ?= $(PROJECT_ROOT)/rtl
export VERILOG_FILES      = $(sort $(wildcard $(RTL_DIR)/*.sv))
export SYNTH_HDL_FRONTEND = slang
export SDC_FILE           = $(PROJECT_ROOT)/flow/lane_logic.sdc

# Synthesis at the slow library, repair at both
export CORNER          = WC
export CORNERS         = slow fast
export SLOW_LIB_FILES  = $(WC_NLDM_LIB_FILES)
export FAST_LIB_FILES  = $(BC_NLDM_LIB_FILES)

# Floorplan. A denser floorplan (50 or 60 %) changed detailed route's time by less than
# the machine's load did. A top layer of M5 made the first routing pass 5 % cheaper but
# left 12 ps less setup slack at the slow corner, so routing keeps M2 to M7. A placement
# density of 0.70 shortened the routed wires by 3 % but made detailed route's first two
# passes 6 % dearer and left 235 violations after them instead of 159.
export CORE_UTILIZATION = 40
export CORE_ASPECT_RATIO = 1
export CORE_MARGIN      = 2
export PLACE_DENSITY    = 0.60

# Keep one free site on each side of every cell in detailed placement. Pin access on
# abutting cells took 3.5 CPU minutes in global route and 4 in detailed route, and under
# half a minute each with the gap. Global placement stays unpadded, because padding it
# as well lengthened the wires by 9 % and cut the setup slack at the slow corner from
# 74 to 41 ps. A gap of two sites lengthened the routed wires by 13 % and made the
# first routing pass 11 % dearer.
export CELL_PAD_IN_SITES_GLOBAL_PLACEMENT = 0
export CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1

# Stop detailed route after ten iterations. The routes made here were clean after at
# most six, and a route still dirty at ten fails the violation row within the bench's
# hour instead of running past it.
export DETAILED_ROUTE_END_ITERATION = 10

# Skip antenna repair. The ASAP7 LEFs carry no antenna rules and no diode cell, so the
# repair can change nothing. After detailed route the repair and its extra check took
# 9 CPU seconds, and the final check still runs.
export SKIP_ANTENNA_REPAIR           = 1
export SKIP_ANTENNA_REPAIR_POST_DRT  = 1

export SETUP_SLACK_MARGIN = 20
export HOLD_SLACK_MARGIN  = 20

# Timing-driven global placement aborts in the timer's required-time pass
# (out-of-bounds in RequiredCmp::requiredsSave), so placement runs without it
# and timing is repaired after placement and the clock tree
export GPL_TIMING_DRIVEN = 0

# Skip the work that nothing reads, including the final IR-drop analysis
export SKIP_REPORT_METRICS = 1
export FILL_CELLS =
export PWR_NETS_VOLTAGES =
export GND_NETS_VOLTAGES =

# Two threads unless run.sh or the caller sets NUM_CORES
export NUM_CORES ?= 2

# Routed slack at one library corner

set results $::env(RESULTS_DIR)
set corner  $::env(CORNER)

# One corner a session, because a divided clock mixes the corners' latencies otherwise
define_corners $corner
foreach lib $::env(LIB_FILES) { read_liberty -corner $corner $lib }

read_db $results/6_final.odb
read_spef -corner $corner $results/6_final.spef
read_sdc $::env(PROJECT_SDC)
set_propagated_clock [all_clocks]

# Worst paths for the log
report_checks -path_delay max -format full_clock_expanded
report_checks -path_delay min -format full_clock_expanded
report_check_types -max_slew -max_capacitance -violators

# The timer returns seconds
set scene [sta::find_scene $corner]
set setup [expr {[sta::worst_slack_scene $scene max] * 1e12}]
set hold  [expr {[sta::worst_slack_scene $scene min] * 1e12}]
report_worst_slack -max -digits 2
report_worst_slack -min -digits 2
puts [format "corner %s setup_ps %.2f hold_ps %.2f" $corner $setup $hold]
puts "timing_done"

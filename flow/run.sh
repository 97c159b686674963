#!/usr/bin/env bash
# Lane logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=rivduo_lane_logic
results=$work/results/asap7/$design/base
logs=$work/logs/asap7/$design/base
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work")

mkdir -p "$work"
start=$(date +%s)

# Synthesis through detailed route and the final report
echo "flow: synthesis to detailed route, log in build/flow/flow.log"
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed"
  exit 1
fi
echo "flow: run time $(( $(date +%s) - start )) s"

# Slack of the routed design at the slow and fast libraries, one session each
echo "flow: timing the routed design"
: > "$work/timing.log"
for corner in slow fast; do
  case $corner in
    slow) libs=$("${orfs[@]}" -s print-WC_NLDM_LIB_FILES | sed -n "s/^WC_NLDM_LIB_FILES: //p") ;;
    fast) libs=$("${orfs[@]}" -s print-BC_NLDM_LIB_FILES | sed -n "s/^BC_NLDM_LIB_FILES: //p") ;;
  esac
  if [ -z "$libs" ]; then
    echo "flow: no $corner Liberty files from the platform"
    exit 1
  fi
  RESULTS_DIR=$results CORNER=$corner LIB_FILES=$libs PROJECT_SDC=$root/flow/lane_logic.sdc \
    openroad -no_init -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || true
  if ! grep -q '^timing_done' "$work/timing_$corner.log"; then
    tail -n 20 "$work/timing_$corner.log"
    echo "flow: $corner timing did not finish"
    exit 1
  fi
  grep '^corner ' "$work/timing_$corner.log" | tee -a "$work/timing.log"
done

# Worst of both corners and the router's violations
python3 "$root/tools/flow_figures.py" "$work/timing.log" "$logs/5_2_route.json"

#!/usr/bin/env bash
# Lane logic through the stock flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
work=${FLOW_WORK:-$root/build/flow}
design=rivduo_lane_logic
results=$work/results/asap7/$design/base
logs=$work/logs/asap7/$design/base
figures=$root/tools/flow_figures.py

# Two threads unless the caller sets NUM_CORES. The count is fixed rather than taken from
# nproc, because nproc follows OMP_NUM_THREADS and four threads cost more CPU time in
# detailed route than two for the same result.
threads=${NUM_CORES:-2}
if ! [[ $threads =~ ^[1-9][0-9]*$ ]]; then
  echo "flow: NUM_CORES must be a positive count, not '$threads'"
  exit 1
fi
orfs=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES="$threads")

# Start from nothing, so that the times cover the whole flow
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
start=$(date +%s)

# Synthesis through the final report, without the GDS that nothing here reads
echo "flow: synthesis to the final report on $threads threads, log in ${work#"$root"/}/flow.log"
if ! "${orfs[@]}" "$logs/6_report.log" > "$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log"
  echo "flow: the stock flow failed"
  exit 1
fi
echo "flow: stock flow done after $(( $(date +%s) - start )) s"
python3 "$figures" stages "$logs" | tee -a "$work/flow.log"

# Slack of the routed design at the slow and fast libraries, one session each
echo "flow: timing the routed design"
: > "$work/timing.log"
for corner in slow fast; do
  case $corner in
    slow) libs=$("${orfs[@]}" -s print-WC_NLDM_LIB_FILES | sed -n "s/^WC_NLDM_LIB_FILES: //p") ;;
    fast) libs=$("${orfs[@]}" -s print-BC_NLDM_LIB_FILES | sed -n "s/^BC_NLDM_LIB_FILES: //p") ;;
  esac
  # shellcheck disable=SC2086
  python3 "$figures" libraries "$corner" $libs | tee -a "$work/timing.log"
  RESULTS_DIR=$results CORNER=$corner LIB_FILES=$libs PROJECT_SDC=$root/flow/lane_logic.sdc \
    openroad -no_init -threads "$threads" -exit "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 || true
  if ! grep -q '^timing_done' "$work/timing_$corner.log"; then
    tail -n 20 "$work/timing_$corner.log"
    echo "flow: $corner timing did not finish"
    exit 1
  fi
  grep '^corner ' "$work/timing_$corner.log" | tee -a "$work/timing.log"
done

# Worst of both corners, the router's violations and the run's own time
wall=$(( $(date +%s) - start ))
times > "$work/times.txt"
python3 "$figures" figures "$work/timing.log" "$logs/5_2_route.json" --wall "$wall" --times "$work/times.txt"

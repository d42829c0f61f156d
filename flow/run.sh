#!/usr/bin/env bash
set -euo pipefail
shopt -s inherit_errexit
: "${FLOW_HOME:?is not set}" "${PDK_ROOT:?is not set}"

root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow
design=sky130hd/urbisk_sequencer/base
results=$work/results/$design
reports=$work/reports/$design
logs=$work/logs/$design

# Yosys's abc hangs where TERM is unset and TMPDIR is long.
export TMPDIR=/tmp

run_flow() {
  make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" NUM_CORES=2 "$@"
}

# always from a clean folder, so that no stale stage is reused
rm -rf "$work"
mkdir -p "$work"
cd "$work"

start=$(date +%s)
if ! run_flow >flow.log 2>&1; then
  tail -n 30 flow.log
  echo "flow failed, see $work/flow.log"
  exit 1
fi
echo "flow took $(( $(date +%s) - start )) s"

for file in 6_final.odb 6_final.spef 6_final.gds; do
  [ -s "$results/$file" ] || { echo "flow left no $file"; exit 1; }
done

# detailed router's count after its last iteration
violations=$(python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print(int(metrics["detailedroute__route__drc_errors"]))
' "$logs/5_2_route.json")
python3 -c '
import json, sys
metrics = json.load(open(sys.argv[1]))
print("cells %d, die %.0f um2, utilisation %.2f" % (
    metrics["finish__design__instance__count"],
    metrics["finish__design__die__area"],
    metrics["finish__design__instance__utilization"]))
' "$logs/6_report.json"

# the Liberty files that the flow repaired against
liberty() {
  local file
  file=$(run_flow -s "print-$1" | sed -n "s/^$1: //p")
  [ -s "$file" ] || { echo "no Liberty file in $1" >&2; exit 1; }
  echo "$file"
}

# one openroad session for each corner
timing() {
  FLOW_RESULTS=$results FLOW_REPORTS=$reports TIMING_SDC=$root/flow/urbisk_sequencer.sdc \
  TIMING_CORNER=$1 TIMING_LIBERTY=$2 \
    openroad -no_init -no_splash -exit "$root/flow/timing.tcl" >"$work/timing_$1.log" 2>&1 || {
      tail -n 20 "$work/timing_$1.log" >&2
      echo "timing at $1 failed" >&2
      exit 1
    }
  grep -E "^$1 (setup|hold) " "$work/timing_$1.log"
}
slow_liberty=$(liberty SLOW_LIB_FILES)
fast_liberty=$(liberty FAST_LIB_FILES)
echo "timed with $slow_liberty and $fast_liberty"
slacks=$( { timing slow "$slow_liberty"
            timing fast "$fast_liberty"; } )
echo "$slacks"

worst() {
  echo "$slacks" | awk -v check="$1" '
    $2 == check { count++; if (count == 1 || $3 < least) least = $3 }
    END { if (count != 2) exit 1; printf "%.4f\n", least }'
}
setup=$(worst setup) || { echo "setup slack missing"; exit 1; }
hold=$(worst hold) || { echo "hold slack missing"; exit 1; }

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

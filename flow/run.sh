#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."

root=$PWD
work=$root/build/flow
flow_home=${FLOW_HOME:-/opt/orfs/flow}
orfs=(make -C "$flow_home" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2)

# Prints one variable of the flow's configuration.
setting() {
  local line
  line=$("${orfs[@]}" -s --no-print-directory "print-$1") || return 1
  [ "${line%%: *}" = "$1" ] && [ -n "${line#*: }" ] || { echo "flow gives no $1" >&2; return 1; }
  echo "${line#*: }"
}

# FLOW
rm -rf "$work"
mkdir -p "$work"
if ! "${orfs[@]}" finish >"$work/flow.log" 2>&1; then
  tail -30 "$work/flow.log" >&2
  echo "flow failed, log in $work/flow.log" >&2
  exit 1
fi
results=$(setting RESULTS_DIR)
reports=$(setting REPORTS_DIR)
logs=$(setting LOG_DIR)

# TIMING AND LEAKAGE
for corner in slow fast; do
  liberty=$(setting "${corner^^}_LIB_FILES")
  if ! FLOW_CORNER=$corner FLOW_LIBERTY=$liberty FLOW_RESULTS=$results FLOW_SDC=$root/flow/coch_seq.sdc \
      sta -no_init -no_splash -exit flow/sta.tcl >"$work/sta_$corner.rpt" 2>&1; then
    cat "$work/sta_$corner.rpt" >&2
    exit 1
  fi
done

# FIGURES
python3 flow/figures.py "$reports/5_route_drc.rpt" "$logs/5_2_route.log" "$work/sta_slow.rpt" "$work/sta_fast.rpt"

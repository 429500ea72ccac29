#!/usr/bin/env bash
# Compile an Icarus testbench, run it and print its log, failing when the figure line is missing.
set -euo pipefail

if [ $# -lt 3 ]; then
  echo "usage: tb/run.sh TOP FIGURE FILE..." >&2
  exit 2
fi
top=$1
figure=$2
shift 2
dir=${SIGNOFF_DIR:-build/tb}
mkdir -p "$dir"

# the RTL carries no timescale and inherits the bench's
iverilog -g2012 -Wall -Wno-timescale -s "$top" -o "$dir/$top.vvp" "$@"

status=0
vvp -n "$dir/$top.vvp" >"$dir/$top.log" 2>&1 || status=$?
cat "$dir/$top.log"
if [ "$status" -ne 0 ]; then
  echo "$top: simulation exited with status $status" >&2
  exit 1
fi
if ! grep -Eq "^$figure = [0-9]+\$" "$dir/$top.log"; then
  echo "$top: no '$figure = N' line in the log" >&2
  exit 1
fi

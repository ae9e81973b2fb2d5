#!/bin/sh
# Sequencer through the stock OpenROAD flow, into build/flow
set -eu

: "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}"
: "${PDK_ROOT:?PDK_ROOT must name the kit}"
root=$(cd "$(dirname "$0")/.." && pwd)
work=$root/build/flow

# Each run starts clean, so that the CPU time covers the whole flow.
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$work"
cd "$work"

/usr/bin/time -o "$work/cpu_time.txt" -f 'flow CPU time: %U s user, %S s system, %e s elapsed' \
  make -f "$FLOW_HOME/Makefile" --no-print-directory \
    DESIGN_CONFIG="$root/flow/config.mk" SIELO_ROOT="$root" \
    WORK_HOME="$work" LOG_DIR="$work/logs" OBJECTS_DIR="$work/objects" \
    REPORTS_DIR="$work/reports" RESULTS_DIR="$work/results" \
    NUM_CORES=1 finish > "$work/flow.log" 2>&1 || {
  tail -n 40 "$work/flow.log"
  echo "flow: the OpenROAD flow failed, see $work/flow.log" >&2
  exit 1
}

cat "$work/cpu_time.txt"

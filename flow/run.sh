#!/bin/bash
# the kit's stock OpenROAD flow on each logic block, RTL to routing, then the routed timing
# usage: flow/run.sh [sequencer] [hold]; results in build/flow/BLOCK
set -euo pipefail
cd "$(dirname "$0")/.."
root=$PWD
blocks=${*:-sequencer hold}

run_block() {
  local block=$1 work=$root/build/flow/$1
  local args=(DESIGN_CONFIG=$root/flow/$block.mk WORK_HOME=$work FLOW_VARIANT=base NUM_CORES=1)
  local results=$work/results/ihp-sg13g2/$block/base
  rm -rf "$work"
  mkdir -p "$work"
  local start=$SECONDS
  # the stock flow runs as a make of its own: under make -j its steps raced and it stopped
  env -u MAKEFLAGS -u MFLAGS make -C "$FLOW_HOME" "${args[@]}" finish > "$work/flow.log" 2>&1
  env -u MAKEFLAGS -u MFLAGS make -C "$FLOW_HOME" "${args[@]}" "$results/6_final.cdl" >> "$work/flow.log" 2>&1
  echo "flow_seconds = $((SECONDS - start))" > "$work/time.log"

  # cells of the routed layout by kind, and the flow's own by the prefix of their names
  awk '/^COMPONENTS/ {on = 1; next} /^END COMPONENTS/ {on = 0}
       on && $1 == "-" {count[$3]++}
       END {for (cell in count) print cell, count[cell]}' "$results/6_final.def" | sort > "$work/cells.txt"
  awk '/^COMPONENTS/ {on = 1; next} /^END COMPONENTS/ {on = 0}
       on && $1 == "-" && match($2, /^(clkbuf|clkload|hold|input|output|fanout|rebuffer|place|split|wire|ANTENNA)/) {
         count[substr($2, 1, RLENGTH)]++
       }
       END {for (kind in count) print kind, count[kind]}' "$results/6_final.def" | sort > "$work/inserted.txt"

  # routed timing, one corner's wires and Liberty alone in each session
  for corner in slow fast; do
    local spef=$work/6_final_$corner.spef
    RESULTS=$results CORNER=$corner SPEF=$spef \
      openroad -no_init -no_splash -exit flow/extract.tcl > "$work/extract_$corner.log" 2>&1
    BLOCK=$block RESULTS=$results CORNER=$corner SPEF=$spef \
      sta -no_init -no_splash -exit flow/timing.tcl > "$work/timing_$corner.log" 2>&1
  done
}

# one job a block, each on one core
pids=()
for block in $blocks; do
  run_block "$block" &
  pids+=($!)
done
status=0
for pid in "${pids[@]}"; do
  wait "$pid" || status=1
done
for block in $blocks; do
  tail -n 3 "build/flow/$block/flow.log" | sed "s/^/$block: /"
  cat "build/flow/$block/time.log" 2>/dev/null | sed "s/^/$block: /" || true
done
[ $status -eq 0 ] || { echo "flow failed" >&2; exit 1; }

python3 flow/report.py build/flow $blocks

#!/usr/bin/env bash
# Sequencer place and route
set -euo pipefail
root="$(cd "$(dirname "$0")/.." && pwd)"

: "${FLOW_HOME:?FLOW_HOME must point at the stock OpenROAD flow}"
work="$root/build/flow"
results="$work/results/ihp-sg13g2/vga_seq/base"
reports="$work/reports/ihp-sg13g2/vga_seq/base"
logs="$work/logs/ihp-sg13g2/vga_seq/base"

# The flow runs from the work folder, so that the files its tools drop in the current folder
# stay under build/ too. Two threads leave room for a sign-off run on the same machine.
flow=(make --no-print-directory -C "$work" -f "$FLOW_HOME/Makefile"
      DESIGN_CONFIG="$root/flow/config.mk"
      WORK_HOME="$work"
      NUM_CORES=2)

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
start=$(date +%s)

# Synthesise, place and route
echo "flow: synthesis to routed layout in $work"
"${flow[@]}" finish
echo "flow: routed in $(( $(date +%s) - start )) s"

# Check the layout against the kit's rules
# The flow's own drc target also runs the deck's global and 800 um window density rules. Those
# apply to the whole chip after its fill, not to a bare 120 um block, so the deck runs without them.
echo "flow: KLayout DRC of 6_final.gds"
klayout -zz -rd in_gds="$results/6_final.gds" -rd report_file="$reports/6_drc.lyrdb" \
  -rd densityRules=false -rd threads=1 \
  -r "$FLOW_HOME/platforms/ihp-sg13g2/drc/sg13g2_minimal.lydrc" > "$logs/6_drc.log" 2>&1

# Time the routed layout at each corner
echo "flow: timing at the slow and fast corners"
"${flow[@]}" run RUN_SCRIPT="$root/flow/timing.tcl" RUN_LOG_NAME_STEM=6_corner_timing \
  > /dev/null

echo "flow: reports in $reports"
echo "flow: done in $(( $(date +%s) - start )) s"

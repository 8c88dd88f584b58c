#!/usr/bin/env bash
# Sequencer through the stock flow
set -euo pipefail
cd "$(dirname "$0")/.."

work=build/flow
flow=(make --no-print-directory -f "${FLOW_HOME:?FLOW_HOME is not set}/Makefile"
      DESIGN_CONFIG=flow/config.mk WORK_HOME="$work" NUM_CORES=2)

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"

# Synthesise, place and route
echo "flow: synthesis to detailed routing, log in $work/route.log"
if ! "${flow[@]}" route > "$work/route.log" 2>&1; then
  tail -n 20 "$work/route.log"
  echo "error: the flow stopped before the end of routing"
  exit 1
fi

# Extract and time the routed block
echo "flow: extraction and timing at both corners, log in $work/timing.log"
if ! "${flow[@]}" run RUN_SCRIPT=flow/route_timing.tcl RUN_LOG_NAME_STEM=5_4_route_timing \
    > "$work/timing.log" 2>&1; then
  tail -n 20 "$work/timing.log"
  echo "error: timing of the routed block failed"
  exit 1
fi

# Print the figures
python3 -m measure.flow "$work"

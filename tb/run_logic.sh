#!/usr/bin/env bash
# Model benches in Icarus
set -euo pipefail

work=${1:-${SIGNOFF_DIR:-build/logic}}
params=${PARAMS:-model/params/tt.txt}
sources=(model/patina_ref.sv rtl/sequencer.sv)
mkdir -p "$work"

# Build from source, so that the RTL in this tree is the one simulated
echo "logic: building the benches in $work"
iverilog -g2012 -Wall -o "$work/logic_tb.vvp" -s patina_ref_tb tb/patina_ref_tb.sv "${sources[@]}"
iverilog -g2012 -Wall -o "$work/reset_tb.vvp" -s patina_ref_reset_tb tb/patina_ref_reset_tb.sv "${sources[@]}"
iverilog -g2012 -Wall -P patina_ref_reset_tb.PdAtPowerUp=0 -o "$work/reset_pd_low_tb.vvp" \
  -s patina_ref_reset_tb tb/patina_ref_reset_tb.sv "${sources[@]}"

# Run one bench and require each of its figures exactly once
stopped=()
run() {
  local name=$1
  shift
  echo "logic: running $name, log in $work/$name.log"
  if ! vvp -n "$work/$name.vvp" "+params=$params" > "$work/$name.log" 2>&1; then
    tail -n 20 "$work/$name.log"
    echo "error: $name stopped before its end"
    stopped+=("$name")
    return
  fi
  grep -v "^[a-z_]* = " "$work/$name.log" || true
  for figure in "$@"; do
    if [ "$(grep -c "^$figure = [0-9][0-9]*\$" "$work/$name.log")" != 1 ]; then
      echo "error: $name did not print $figure once"
      stopped+=("$name")
      return
    fi
  done
  finished+=("$name")
}

finished=()
run logic_tb failures
run reset_tb unknown_outputs
run reset_pd_low_tb powerup_unknown_outputs unknown_outputs

# Print the figures of the benches that finished
for name in "${finished[@]}"; do
  grep "^[a-z_]* = " "$work/$name.log"
done
if [ ${#stopped[@]} -gt 0 ]; then
  echo "error: ${stopped[*]} gave no figures"
  exit 1
fi

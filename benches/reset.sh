#!/usr/bin/env bash
# reset test of the logic in Icarus, with reset released across every part of a slot
set -euo pipefail
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
iverilog -g2012 -o "$dir/reset.vvp" benches/reset_tb.sv rtl/demod_logic.sv
vvp -n "$dir/reset.vvp" > "$dir/reset.txt"
for figure in cases unknown_outputs misaligned; do
  grep -q "^$figure = [0-9]*$" "$dir/reset.txt" || { echo "reset: no $figure in the simulation's output" >&2; exit 1; }
done
grep -E '^(cases|unknown_outputs|misaligned) = ' "$dir/reset.txt"

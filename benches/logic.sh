#!/usr/bin/env bash
# self-checking logic bench around the real-number model, in Verilator
set -euo pipefail
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
parameters=benches/logic_params.txt
[ -f "$parameters" ] || { echo "logic: no parameter file $parameters" >&2; exit 1; }

verilator -j 4 --binary --timing -O3 --timescale 1ns/1ps -Wno-fatal -Wall -Wno-DECLFILENAME -Wno-UNUSEDSIGNAL \
  -Wno-UNUSEDPARAM -Wno-BLKSEQ -Wno-PROCASSINIT -Wno-UNDRIVEN --top-module logic_bench -Irtl/model \
  --Mdir "$dir/obj" -o logic_bench rtl/model/jiaskdiff_model_pkg.sv rtl/demod_logic.sv rtl/model/jiaskdiff_model.sv \
  benches/logic_bench.sv > "$dir/build.log" 2>&1 || { tail -n 30 "$dir/build.log" >&2; echo "logic: the bench did not compile" >&2; exit 1; }
"$dir/obj/logic_bench" "+parameters=$parameters" > "$dir/logic.txt" 2>&1 || { tail -n 30 "$dir/logic.txt" >&2; echo "logic: the bench stopped" >&2; exit 1; }

grep -E '^(miss|.*: [0-9]+ cases)' "$dir/logic.txt" >&2 || true
for figure in failures checks; do
  grep -q "^$figure = [0-9]*$" "$dir/logic.txt" || { echo "logic: no $figure in the bench's output" >&2; exit 1; }
done
grep -E '^(failures|checks) = ' "$dir/logic.txt"

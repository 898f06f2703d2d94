#!/usr/bin/env bash
# the logic through the stock OpenROAD flow on sky130hd, at the slow and fast Liberty corners
set -euo pipefail
root="$PWD"
dir="${SIGNOFF_DIR:?SIGNOFF_DIR is not set}"
export FLOW_HOME="${FLOW_HOME:-/opt/orfs/flow}"
export PDK_ROOT="${PDK_ROOT:-/opt/pdk}"
work="$dir/flow"
reports="$work/reports/sky130hd/demod_logic/base"
mkdir -p "$work"

# abc stalls under a long TMPDIR when TERM is unset, as it is in CI
export TMPDIR=/tmp

# the flow writes its logs, results and reports under WORK_HOME, never beside its inputs
cd "$work"
if ! make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" \
    NUM_CORES=2 finish > "$dir/flow.log" 2>&1; then
  tail -n 40 "$dir/flow.log" >&2
  echo "flow: a step failed, see $dir/flow.log" >&2
  exit 1
fi

figure() {
  local value
  value=$(sed -n "s/^$2 = \(-\?[0-9][0-9.]*\)\$/\1/p" "$reports/$1" 2>/dev/null)
  if [[ -z "$value" ]]; then
    echo "flow: no $2 in $reports/$1" >&2
    exit 1
  fi
  echo "$value"
}

drc=$(figure 6_final_layout.rpt drc_markers)
antenna=$(figure 6_final_layout.rpt antenna_nets)
for corner in slow fast; do
  setup=$(figure 6_final_slack.rpt "setup_${corner}_ns")
  hold=$(figure 6_final_slack.rpt "hold_${corner}_ns")
  declare "slack_$corner=$(awk -v a="$setup" -v b="$hold" 'BEGIN { print (a < b) ? a : b }')"
done

echo "violations = $((drc + antenna))"
echo "slack_slow_ns = $slack_slow"
echo "slack_fast_ns = $slack_fast"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# flow.sh  sar_ctrl through the OpenROAD flow, slack and violations
# ------------------------------------------------------------------------------

set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
flow_home=${FLOW_HOME:-/opt/orfs/flow}
work=$(mkdir -p "${SIGNOFF_DIR:-$root/build/flow}" && cd "${SIGNOFF_DIR:-$root/build/flow}" && pwd)

fail() {
    echo "flow: $*" >&2
    exit 1
}

for tool in make yosys openroad klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
test -f "$flow_home/Makefile" || fail "no OpenROAD flow in $flow_home"

# ---- flow --------------------------------------------------------------------
# Yosys's abc hangs on a long TMPDIR. Every stage writes below WORK_HOME, so the
# installed flow stays untouched, and a fresh folder keeps make from reusing a
# stale stage.
export TMPDIR=/tmp
variant=sar_ctrl
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"

make -C "$flow_home" \
    DESIGN_CONFIG="$root/flow/config.mk" \
    WORK_HOME="$work" \
    FLOW_VARIANT="$variant" \
    NUM_CORES=1 \
    finish > "$work/flow.log" 2>&1 \
    || { tail -n 30 "$work/flow.log" >&2; fail "a stage failed; see $work/flow.log"; }

results=$work/results/ihp-sg13g2/sar_ctrl/$variant
logs=$work/logs/ihp-sg13g2/sar_ctrl/$variant
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.json"; do
    test -s "$file" || fail "the flow left no $file"
done

# ---- timing ------------------------------------------------------------------
# The routed design is timed again on its own, one corner for each check, with
# the project's constraints and their derate, not with the flow's copy.
RESULTS_DIR=$results SDC=$root/flow/sar_ctrl.sdc \
    openroad -no_init -no_splash -exit "$root/flow/slack.tcl" > "$work/slack.log" 2>&1 \
    || { cat "$work/slack.log" >&2; fail "the timing run failed"; }

number='-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?'
setup=$(sed -nE "s/^setup_slack_ns = ($number)\$/\1/p" "$work/slack.log")
hold=$(sed -nE "s/^hold_slack_ns = ($number)\$/\1/p" "$work/slack.log")
test "$(wc -w <<< "$setup")" -eq 1 || fail "no single setup slack in $work/slack.log"
test "$(wc -w <<< "$hold")" -eq 1 || fail "no single hold slack in $work/slack.log"

# ---- routing violations ------------------------------------------------------
violations=$(python3 -c '
import json, sys
count = json.load(open(sys.argv[1])).get("detailedroute__route__drc_errors")
if isinstance(count, bool) or not isinstance(count, int):
    sys.exit(1)
print(count)
' "$logs/5_2_route.json") || fail "no DRC count in $logs/5_2_route.json"

echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"
echo "violations = $violations"

#!/usr/bin/env bash
set -euo pipefail

root=$(cd "$(dirname "${BASH_SOURCE[0]}")/.." && pwd)
design=$root/flow/sequencer
work=$root/build/seqflow
cores=2

fail() {
    echo "seqflow: $*" >&2
    exit 1
}

# Tools and inputs
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || fail "FLOW_HOME does not hold OpenROAD-flow-scripts"
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || fail "PDK_ROOT does not hold sky130A"
for tool in make openroad yosys klayout; do
    command -v "$tool" > /dev/null || fail "$tool not found"
done
for file in config.mk constraint.sdc post_cts.tcl padding.tcl corner_timing.tcl; do
    [ -f "$design/$file" ] || fail "$design/$file is missing"
done

orfs=(make --no-print-directory --file="$FLOW_HOME/Makefile"
    DESIGN_CONFIG="$design/config.mk" WORK_HOME="$work" FLOW_VARIANT=base NUM_CORES=$cores)

rm -rf "$work"
mkdir -p "$work"
cd "$work"

# The flow's variables, read from its own make files
flow_variable() {
    local line
    line=$("${orfs[@]}" "print-$1" 2> /dev/null | grep "^$1: ") || fail "the flow does not define $1"
    line=${line#"$1: "}
    [ -n "$line" ] || fail "the flow's $1 is empty"
    echo "$line"
}
results=$(flow_variable RESULTS_DIR)
reports=$(flow_variable REPORTS_DIR)
logs=$(flow_variable LOG_DIR)
declare -A liberty
liberty[slow]=$(flow_variable SLOW_LIB_FILES)
liberty[fast]=$(flow_variable FAST_LIB_FILES)
for corner in slow fast; do
    [ -f "${liberty[$corner]}" ] || fail "the $corner Liberty ${liberty[$corner]} is missing"
done

# Flow
# Qt's runtime folder and Yosys's history would otherwise land in /tmp and the home folder.
export XDG_RUNTIME_DIR=$work/runtime XDG_STATE_HOME=$work/state
mkdir -m 700 "$XDG_RUNTIME_DIR"
echo "seqflow: OpenROAD flow on sky130hd, log in $work/flow.log" >&2
if ! "${orfs[@]}" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the flow stopped, see $work/flow.log"
fi
for file in "$results/6_final.odb" "$results/6_final.spef" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "$file is missing or empty"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "$reports/5_route_drc.rpt is missing"

# Violations after detailed routing
# The report lists each violation under a 'violation type' line, and is empty
# when there are none. The router's last count must agree with it.
violations=$(grep -c '^violation type:' "$reports/5_route_drc.rpt" || true)
[[ $violations =~ ^[0-9]+$ ]] || fail "cannot count violations in $reports/5_route_drc.rpt"
logged=$(sed -n 's/^\[INFO DRT-0199\] *Number of violations = \([0-9]*\)\.$/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$logged" ] || fail "no violation count in $logs/5_2_route.log"
[ "$logged" -eq "$violations" ] \
    || fail "the router's log counts $logged violations, its report $violations"

# Timing at each corner alone
mkdir -p "$work/timing"
setup=
hold=
for corner in slow fast; do
    log=$work/timing/$corner.log
    if ! SEQUENCER_CORNER=$corner SEQUENCER_LIBERTY=${liberty[$corner]} \
        SEQUENCER_ODB=$results/6_final.odb SEQUENCER_SPEF=$results/6_final.spef \
        SEQUENCER_SDC=$design/constraint.sdc SEQUENCER_REPORT=$work/timing/$corner.rpt \
        openroad -no_init -exit -threads 1 "$design/corner_timing.tcl" > "$log" 2>&1; then
        tail -n 20 "$log" >&2
        fail "timing at the $corner corner stopped, see $log"
    fi
    number='-?[0-9]+\.[0-9]+'
    line=$(grep -E "^corner $corner falling [0-9]+ setup $number hold $number\$" "$log" || true)
    [ -n "$line" ] || fail "no slack in $log"
    read -r _ _ _ falling _ corner_setup _ corner_hold <<< "$line"
    echo "seqflow: $corner corner, $falling falling-edge registers timed," \
        "setup slack $corner_setup ns, hold slack $corner_hold ns" >&2
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done

echo "route_violations = $violations"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

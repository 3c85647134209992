#!/usr/bin/env bash
# ----------------------------------------------------------------------------
# run.sh
# Calibration logic through the stock OpenROAD flow
# ----------------------------------------------------------------------------
set -euo pipefail

source_dir=$(cd "$(dirname "$0")" && pwd)
work=$(mkdir -p "${SIGNOFF_DIR:-build/flow}" && cd "${SIGNOFF_DIR:-build/flow}" && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"

design=bias_calibration
results="$work/results/sky130hd/$design/base"
logs="$work/logs/sky130hd/$design/base"
lib_dir="$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib"

# No user settings may reach the tools, so HOME points into the work area.
export HOME="$work/home"
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results" "$HOME"
mkdir -p "$HOME"

fail() {
    echo "Error: $1" >&2
    exit 1
}

# ----------------------------------------------------------------------------
# Flow
# ----------------------------------------------------------------------------

# make runs in the work area because the final report writes to the
# current directory.
start=$(date +%s)
if ! (cd "$work" && make -f "$FLOW_HOME/Makefile" \
        DESIGN_CONFIG="$source_dir/config.mk" WORK_HOME="$work" \
        NUM_CORES="${FLOW_CORES:-1}" finish > "$work/flow.log" 2>&1); then
    tail -n 40 "$work/flow.log" >&2
    fail "the flow failed, see $work/flow.log"
fi
echo "flow_time_s = $(( $(date +%s) - start ))"

# ----------------------------------------------------------------------------
# Router violations
# ----------------------------------------------------------------------------

violations=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no violation count in 5_2_route.json"
[[ "$violations" =~ ^[0-9]+$ ]] || fail "violation count '$violations' is not a number"
echo "route_violations = $violations"

# ----------------------------------------------------------------------------
# Slack and area
# ----------------------------------------------------------------------------

# Each corner is timed in its own session on the final database with the
# flow's extracted parasitics and the committed constraints.
cat > "$work/corner.tcl" <<'TCL'
read_liberty $::env(CORNER_LIB)
read_db $::env(RESULTS)/6_final.odb
read_sdc $::env(SDC)
read_spef $::env(RESULTS)/6_final.spef
set_propagated_clock [all_clocks]

puts "setup_slack [sta::format_time [sta::worst_slack_cmd max] 4]"
puts "hold_slack [sta::format_time [sta::worst_slack_cmd min] 4]"

# standard cells with a function, so no taps or fillers
set block [ord::get_db_block]
set area 0
foreach inst [$block getInsts] {
    set master [$inst getMaster]
    if {[$master getType] eq "CORE"} {
        set area [expr {$area + [$master getWidth] * [$master getHeight]}]
    }
}
puts "area [expr {$area / double([$block getDbUnitsPerMicron]) ** 2}]"

report_checks -path_delay min_max -format end -group_path_count 10
report_checks -path_delay max
report_checks -path_delay min
TCL

number='^-?[0-9]+(\.[0-9]+)?$'
declare -A setup hold
for corner in slow fast; do
    case $corner in
        slow) lib="$lib_dir/sky130_fd_sc_hd__ss_100C_1v60.lib" ;;
        fast) lib="$lib_dir/sky130_fd_sc_hd__ff_n40C_1v95.lib" ;;
    esac
    log="$work/sta_$corner.log"
    CORNER_LIB=$lib RESULTS=$results SDC="$source_dir/constraint.sdc" \
        openroad -no_init -no_splash -exit "$work/corner.tcl" > "$log" 2>&1 \
        || fail "timing at $corner failed, see $log"
    setup[$corner]=$(awk '$1 == "setup_slack" {print $2}' "$log")
    hold[$corner]=$(awk '$1 == "hold_slack" {print $2}' "$log")
    area=$(awk '$1 == "area" {print $2}' "$log")
    [[ "${setup[$corner]}" =~ $number && "${hold[$corner]}" =~ $number ]] \
        || fail "no slack at $corner, see $log"
    echo "setup_slack_${corner}_ns = ${setup[$corner]}"
    echo "hold_slack_${corner}_ns = ${hold[$corner]}"
done
[[ "$area" =~ $number ]] || fail "no cell area, see $work/sta_fast.log"

worst() { printf '%s\n' "$@" | sort -g | head -n 1; }
echo "setup_slack_ns = $(worst "${setup[@]}")"
echo "hold_slack_ns = $(worst "${hold[@]}")"
echo "area_um2 = $area"

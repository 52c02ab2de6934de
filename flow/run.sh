#!/usr/bin/env bash
# Usage: flow/run.sh [WORKDIR]: rk_ctrl through the kit's stock ORFS flow, each corner timed alone
set -euo pipefail
root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME is not set}"
: "${PDK_ROOT:?PDK_ROOT is not set}"
work=${1:-${SIGNOFF_DIR:-$root/build/flow}}
mkdir -p "$work"
work=$(cd "$work" && pwd)
export RK_ROOT=$root

fail() { echo "flow/run.sh: $*" >&2; exit 1; }

# FLOW
# Two cores; every product lands in WORKDIR
rm -rf "$work/logs" "$work/objects" "$work/reports" "$work/results"
make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 \
    > "$work/flow.log" 2>&1 || { tail -30 "$work/flow.log" >&2; fail "the flow stopped"; }

results=$work/results/sky130hd/rk_ctrl/base
reports=$work/reports/sky130hd/rk_ctrl/base
logs=$work/logs/sky130hd/rk_ctrl/base
for file in "$results/6_final.odb" "$results/6_final.sdc" "$results/6_final.spef" \
            "$reports/5_route_drc.rpt" "$reports/6_finish.rpt" "$logs/5_2_route.log" \
            "$logs/6_report.log"; do
    [ -s "$file" ] || [ "$file" = "$reports/5_route_drc.rpt" -a -f "$file" ] || fail "no $file"
done

# value NAME FILE PATTERN: the last number that the sed pattern captures, or a failure
value() {
    local found
    found=$(sed -n -E "s/$3/\1/p" "$2" | tail -1)
    [[ $found =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "$1 not found in $2"
    echo "$found"
}

# CORNERS, each alone
# The Liberty that the flow was given for each corner
declare -A setup hold liberty
for corner in slow fast; do
    liberty[$corner]=$(make --no-print-directory -f "$root/flow/config.mk" \
        --eval 'print-%: ; @echo $($*)' "print-${corner^^}_LIB_FILES")
    [ -f "${liberty[$corner]}" ] || fail "no single Liberty file for $corner: ${liberty[$corner]}"
done
for corner in slow fast; do
    RK_ODB=$results/6_final.odb RK_SDC=$results/6_final.sdc RK_SPEF=$results/6_final.spef \
    RK_LIB=${liberty[$corner]} RK_CORNER=$corner \
        openroad -no_init -no_splash -exit "$root/flow/report.tcl" > "$work/sta_$corner.log" 2>&1 \
        || { tail -20 "$work/sta_$corner.log" >&2; fail "timing at $corner stopped"; }
    log=$work/sta_$corner.log
    if grep -q '^\[ERROR' "$log"; then fail "errors in $log"; fi
    setup[$corner]=$(value "setup slack $corner" "$log" "^rk setup_slack_$corner = (.*)$")
    hold[$corner]=$(value "hold slack $corner" "$log" "^rk hold_slack_$corner = (.*)$")
done

# ROUTING
# Detailed routing's own last count, or its report's entries if more
drc=$(value "route DRC" "$logs/5_2_route.log" \
    '^\[INFO DRT-0199\] +Number of violations = ([0-9]+)\.$')
drc_listed=$(grep -c '^ *violation type' "$reports/5_route_drc.rpt" || true)
if (( drc_listed > drc )); then drc=$drc_listed; fi
antenna=$(value "antenna nets" "$work/sta_slow.log" '^rk antenna_nets = (.*)$')
open=$(value "open nets" "$work/sta_slow.log" '^rk open_nets = (.*)$')

# AREA AND POWER
area=$(value "design area" "$logs/6_report.log" '^Design area ([0-9.]+) um\^2 .*')
# Total of the finish report's power table at each corner, the larger one
totals=$(awk '/^finish report_power/ {on = 1} on && /^Total / {print $5}' "$reports/6_finish.rpt")
[ "$(echo "$totals" | grep -c .)" = 2 ] || fail "no power total of each corner in 6_finish.rpt"
power_w=$(echo "$totals" | sort -g | tail -1)
[[ $power_w =~ ^[0-9.]+([eE][-+]?[0-9]+)?$ ]] || fail "power total $power_w unreadable"
power_mw=$(awk -v w="$power_w" 'BEGIN {printf "%.3f", w * 1000}')

echo "route_violations = $(( drc + antenna + open ))"
echo "drc_violations = $drc"
echo "antenna_nets = $antenna"
echo "open_nets = $open"
echo "setup_slack_slow_ns = ${setup[slow]}"
echo "hold_slack_slow_ns = ${hold[slow]}"
echo "setup_slack_fast_ns = ${setup[fast]}"
echo "hold_slack_fast_ns = ${hold[fast]}"
echo "area_um2 = $area"
echo "power_mw = $power_mw"

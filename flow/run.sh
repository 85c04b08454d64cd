#!/usr/bin/env bash
# Pewcap logic through OpenROAD
set -euo pipefail

here=$(cd "$(dirname "${BASH_SOURCE[0]}")" && pwd)
root=$(cd "$here/.." && pwd)

# Set the default sources, the first named after the top
default_rtl="rtl/pewcap_logic.sv rtl/pewcap_cal.sv rtl/pewcap_measure.sv"

fail() {
    echo "Error: $*"
    exit 1
}

# Read a number from a stage's metrics into value
metric() {
    local file=$1 key=$2
    [ -f "$file" ] || fail "no metrics file $file"
    value=$(python3 - "$file" "$key" <<'PYTHON'
import json, math, sys
value = json.load(open(sys.argv[1])).get(sys.argv[2])
if isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value):
    print(value)
PYTHON
    ) || fail "cannot read $file"
    [ -n "$value" ] || fail "no number for $key in $file"
}

# Check that a figure is a plain number
number() {
    [[ $2 =~ ^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] || fail "cannot parse $1 from '$2'"
}

minimum() {
    awk -v a="$1" -v b="$2" 'BEGIN { print (a + 0 < b + 0) ? a : b }'
}

# Pick the sources and the top (arguments, then the environment)
read -r -a rtl <<< "${PEWCAP_RTL:-$default_rtl}"
if [ $# -gt 1 ]; then
    rtl=("${@:2}")
fi
[ "${#rtl[@]}" -gt 0 ] || fail "no RTL files given"
top=$(basename "${rtl[0]}")
top=${1:-${PEWCAP_TOP:-${top%%.*}}}
[[ $top =~ ^[A-Za-z_][A-Za-z0-9_]*$ ]] || fail "'$top' is not a module name"

# Check the tools and sources
[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set"
[ -f "$FLOW_HOME/Makefile" ] || fail "no OpenROAD-flow-scripts in $FLOW_HOME"
[ -d "$FLOW_HOME/platforms/ihp-sg13g2" ] || fail "no ihp-sg13g2 platform in $FLOW_HOME"
for tool in make yosys openroad sta klayout python3; do
    command -v "$tool" > /dev/null || fail "$tool is not installed"
done
sources=()
for file in "${rtl[@]}"; do
    case $file in
        /*) path=$file ;;
        *) path=$root/$file ;;
    esac
    [ -f "$path" ] || fail "no RTL file $file"
    sources+=("$path")
done

# Start from an empty work area
build=$root/build/flow
rm -rf "$build"/{logs,objects,reports,results}/ihp-sg13g2/"$top" "$build/$top"
mkdir -p "$build/$top"
logs=$build/logs/ihp-sg13g2/$top/base
reports=$build/reports/ihp-sg13g2/$top/base
results=$build/results/ihp-sg13g2/$top/base

# Give the tools a home of their own under build/flow, because KLayout and Qt
# write their settings there and HOME may be empty
export HOME=$build/home
export XDG_RUNTIME_DIR=$build/home/runtime
mkdir -p "$HOME"
mkdir -p -m 700 "$XDG_RUNTIME_DIR"

export PEWCAP_TOP=$top
export PEWCAP_RTL="${sources[*]}"
export PEWCAP_SDC=$here/pewcap.sdc
export PEWCAP_FLOW_DIR=$here

orfs() {
    (cd "$build/$top" && make -f "$FLOW_HOME/Makefile" DESIGN_CONFIG="$here/config.mk" \
        WORK_HOME="$build" FLOW_HOME="$FLOW_HOME" NUM_CORES="${NUM_CORES:-2}" "$@")
}

# Run one stage of the stock flow
run_stage() {
    local name=$1 target=$2
    local log=$build/$top/$target.log
    local start=$SECONDS
    echo "flow: $name"
    if ! orfs "$target" > "$log" 2>&1; then
        tail -n 30 "$log"
        fail "$name failed, see $log"
    fi
    echo "flow: $name took $((SECONDS - start)) s"
}

echo "flow: hardening $top from ${rtl[*]}"
run_stage synthesis synth
run_stage floorplan floorplan
run_stage placement place
run_stage "clock tree" cts
run_stage routing route
run_stage "final report" finish

# Take the flow's own slack, with both corners in one session
metric "$logs/6_report.json" finish__timing__setup__ws
setup_slack=$value
metric "$logs/6_report.json" finish__timing__hold__ws
hold_slack=$value
number "the flow's setup slack" "$setup_slack"
number "the flow's hold slack" "$hold_slack"
echo "flow: both corners in the flow: setup slack $setup_slack ns, hold slack $hold_slack ns"

# Time each corner alone on the routed netlist, and keep the worst
for file in 6_final.v 6_final.spef; do
    [ -s "$results/$file" ] || fail "no $file in $results"
done
export PEWCAP_NETLIST=$results/6_final.v
export PEWCAP_SPEF=$results/6_final.spef
for corner in slow fast; do
    variable=$(echo "$corner" | tr a-z A-Z)_LIB_FILES
    libraries=$(orfs -s "print-$variable" 2> /dev/null) || fail "cannot read $variable from the platform"
    read -r -a libraries <<< "${libraries#*:}"
    if [ "${#libraries[@]}" -ne 1 ] || [ ! -f "${libraries[0]}" ]; then
        fail "expected one Liberty file in $variable, found '${libraries[*]}'"
    fi
    echo "flow: timing the $corner corner"
    log=$build/$top/sta_$corner.log
    if ! PEWCAP_LIB=${libraries[0]} sta -no_init -no_splash -exit "$here/corner_sta.tcl" > "$log" 2>&1; then
        tail -n 20 "$log"
        fail "timing the $corner corner failed, see $log"
    fi
    setup=$(sed -n 's/^worst slack max //p' "$log")
    hold=$(sed -n 's/^worst slack min //p' "$log")
    number "the $corner setup slack" "$setup"
    number "the $corner hold slack" "$hold"
    echo "flow: $corner corner alone: setup slack $setup ns, hold slack $hold ns"
    setup_slack=$(minimum "$setup_slack" "$setup")
    hold_slack=$(minimum "$hold_slack" "$hold")
done

# Count the violations left by detailed routing
[ -f "$reports/5_route_drc.rpt" ] || fail "no detailed routing report in $reports"
metric "$logs/5_2_route.json" detailedroute__route__drc_errors
violations=$value
[[ $violations =~ ^[0-9]+$ ]] || fail "cannot parse the routing violations from '$violations'"
reported=$(grep -c "violation type" "$reports/5_route_drc.rpt" || true)
if [ "$reported" -gt "$violations" ]; then
    violations=$reported
fi

echo "flow: done in $SECONDS s"
echo "setup_slack_ns = $setup_slack"
echo "hold_slack_ns = $hold_slack"
echo "route_violations = $violations"

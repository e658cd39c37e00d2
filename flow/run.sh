#!/usr/bin/env bash
# Sequencer flow
set -euo pipefail

root=$(cd "$(dirname "$0")/.." && pwd)
: "${FLOW_HOME:?FLOW_HOME must name the ORFS flow folder}"
work=$root/build/flow
started=$(date +%s)
export DUCAZ_ROOT=$root
export SEQUENCER_N_READY=${SEQUENCER_N_READY:-8}

fail() {
    echo "flow: $*" >&2
    exit 1
}

orfs() {
    make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$work" NUM_CORES=2 "$@"
}

setting() {
    local value
    value=$(orfs -s "print-$1" | sed -n "s/^$1: //p")
    [ -n "$value" ] || fail "ORFS has no value for $1"
    echo "$value"
}

# Start from an empty work folder
rm -rf "$work"
mkdir -p "$work"
results=$(setting RESULTS_DIR)
logs=$(setting LOG_DIR)
corners=$(setting CORNERS)

# Run the stock flow from the RTL
echo "flow: ORFS from rtl/ducaz_sequencer.sv, log in build/flow/flow.log"
if ! orfs finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "ORFS stopped, see build/flow/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds; do
    [ -s "$results/$file" ] || fail "ORFS wrote no $file"
done
echo "flow: ORFS done in $(( $(date +%s) - started )) s"

# Read the final database at every corner
echo "flow: timing the final database at the corners $corners"
libraries=()
for corner in $corners; do
    name=${corner^^}_LIB_FILES
    libraries+=("$name=$(setting "$name")")
done
if ! env RESULTS_DIR="$results" SDC_FILE="$root/flow/constraint.sdc" CORNERS="$corners" "${libraries[@]}" \
        openroad -no_init -no_splash -threads 2 -exit "$root/flow/report.tcl" > "$work/report.log" 2>&1; then
    tail -n 30 "$work/report.log" >&2
    fail "the final report failed, see build/flow/report.log"
fi
! grep -q '^\[ERROR' "$work/report.log" || fail "the final report has errors, see build/flow/report.log"

number='^-?[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$'
reported() {
    local value
    value=$(awk -v key="$1" '$1 == "report:" && $2 == key { print $3 }' "$work/report.log" | tail -n 1)
    [[ $value =~ $number ]] || fail "no figure for $1 in build/flow/report.log"
    echo "$value"
}

# Count the violations left by detailed routing and the open nets
drc=$(python3 -c 'import json, sys; print(json.load(open(sys.argv[1]))["detailedroute__route__drc_errors"])' \
    "$logs/5_2_route.json") || fail "no violation count in 5_2_route.json"
[[ $drc =~ ^[0-9]+$ ]] || fail "unreadable violation count $drc"
open_nets=$(reported "open_nets")
[[ $open_nets =~ ^[0-9]+$ ]] || fail "unreadable count of open nets $open_nets"
echo "flow: $drc routing violations, $open_nets open nets"

# Take the worse corner
setup=""
hold=""
for corner in $corners; do
    corner_setup=$(reported "${corner}_setup_ns")
    corner_hold=$(reported "${corner}_hold_ns")
    echo "flow: $corner corner, setup slack $corner_setup ns, hold slack $corner_hold ns"
    setup=$(awk -v a="$corner_setup" -v b="${setup:-$corner_setup}" 'BEGIN { print (a < b) ? a : b }')
    hold=$(awk -v a="$corner_hold" -v b="${hold:-$corner_hold}" 'BEGIN { print (a < b) ? a : b }')
done
# OpenSTA gives a huge slack where nothing is timed.
awk -v a="$setup" -v b="$hold" 'BEGIN { exit !(a < 1e6 && b < 1e6) }' || fail "no path is timed"

cells=$(reported "cells")
area=$(reported "area_um2")
width=$(reported "die_width_um")
height=$(reported "die_height_um")
echo "flow: $cells cells, $area um2 of cells, die $width um by $height um, $(( $(date +%s) - started )) s in all"

echo "route_violations = $(( drc + open_nets ))"
echo "setup_slack_ns = $setup"
echo "hold_slack_ns = $hold"

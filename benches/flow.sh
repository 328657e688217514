#!/usr/bin/env bash
set -u -o pipefail
run=$(realpath -m "${SIGNOFF_DIR:-build/flow}")
root=$(pwd)
export TMPDIR=/tmp

fail() { echo "$1"; exit 1; }

# FLOW
[ -d "${FLOW_HOME:-}" ] || fail "FLOW_HOME is not set to the OpenROAD flow"
[ -d "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
[ -f flow/config.mk ] || fail "run from the project root"
mkdir -p "$run"
rm -rf "$run"/{logs,objects,reports,results}
flow=(make -C "$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" WORK_HOME="$run" NUM_CORES=2)
"${flow[@]}" finish > "$run/flow.log" 2>&1 || { tail -n 30 "$run/flow.log"; fail "the flow failed, log in $run/flow.log"; }

# The kit's deck asks for four threads, and KLayout's DRC is run on one here.
deck=$run/sky130hd_one_thread.lydrc
sed 's/^threads(4)$/threads(1)/' "$FLOW_HOME/platforms/sky130hd/drc/sky130hd.lydrc" > "$deck"
grep -qx 'threads(1)' "$deck" || fail "the DRC deck no longer sets threads(4)"
"${flow[@]}" KLAYOUT_DRC_FILE="$deck" drc >> "$run/flow.log" 2>&1 || { tail -n 30 "$run/flow.log"; fail "KLayout DRC failed, log in $run/flow.log"; }

results=$run/results/sky130hd/lumquad_cal/base
reports=$run/reports/sky130hd/lumquad_cal/base
logs=$run/logs/sky130hd/lumquad_cal/base
for file in "$results/6_final.odb" "$results/6_final.spef" "$reports/6_drc_count.rpt" "$logs/5_2_route.log"; do
    [ -s "$file" ] || fail "missing $file"
done

# TIMING, ONE CORNER A SESSION
lib=$PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/lib
declare -A corner_lib=([slow]=sky130_fd_sc_hd__ss_100C_1v60.lib [fast]=sky130_fd_sc_hd__ff_n40C_1v95.lib)
declare -A slack
for corner in slow fast; do
    report=$run/timing_$corner.rpt
    rm -f "$report"
    FLOW_ODB=$results/6_final.odb FLOW_SPEF=$results/6_final.spef FLOW_LIB=$lib/${corner_lib[$corner]} \
        FLOW_SDC=$root/flow/constraint.sdc FLOW_REPORT=$report \
        openroad -exit -no_init -no_splash flow/slack.tcl > "$run/timing_$corner.log" 2>&1 \
        || { tail -n 20 "$run/timing_$corner.log"; fail "timing at the $corner corner failed"; }
    setup=$(sed -nE 's/^worst_setup_slack ([-0-9.eE+]+)$/\1/p' "$report")
    hold=$(sed -nE 's/^worst_hold_slack ([-0-9.eE+]+)$/\1/p' "$report")
    [ -n "$setup" ] && [ -n "$hold" ] || fail "no worst slack in $report"
    echo "setup_slack_${corner}_ns = $setup"
    echo "hold_slack_${corner}_ns = $hold"
    slack[$corner]=$(awk -v a="$setup" -v b="$hold" 'BEGIN { printf "%.4f", (a < b) ? a : b }')
done

# VIOLATIONS
route=$(grep -E 'Number of violations = [0-9]+' "$logs/5_2_route.log" | tail -n 1 | sed -E 's/.*= ([0-9]+).*/\1/')
antenna=$(sed -nE 's/.*Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
drc=$(grep -E '^[0-9]+$' "$reports/6_drc_count.rpt")
[ -n "$route" ] || fail "no violation count in the detailed route log"
[ -n "$antenna" ] || fail "no antenna count in the detailed route log"
[ -n "$drc" ] || fail "no count in $reports/6_drc_count.rpt"
echo "route_violations = $route"
echo "antenna_violations = $antenna"
echo "drc_violations = $drc"

echo "slack_slow_ns = ${slack[slow]}"
echo "slack_fast_ns = ${slack[fast]}"
echo "violations = $(( route + antenna + drc ))"

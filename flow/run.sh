#!/usr/bin/env bash
set -euo pipefail

flow_home="${FLOW_HOME:-/opt/orfs/flow}"
platform="$flow_home/platforms/ihp-sg13g2"
work=build/flow
results=$work/results/ihp-sg13g2/mode_ctrl/base
reports=$work/reports/ihp-sg13g2/mode_ctrl/base
logs=$work/logs/ihp-sg13g2/mode_ctrl/base

fail() {
    echo "flow: $*" >&2
    exit 1
}

# Reads "name = number" from a log, exactly once.
figure() {
    local name=$1 log=$2 lines
    lines=$(grep -E "^$name = -?[0-9.]+\$" "$log" || true)
    [ "$(printf '%s' "$lines" | grep -c .)" -eq 1 ] || fail "no single '$name' in $log"
    echo "${lines##* = }"
}

[ -n "${PDK_ROOT:-}" ] || fail "PDK_ROOT is not set"
models=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
for file in sg13g2_stdcell.v sg13g2_udp.v; do
    [ -s "$models/$file" ] || fail "no cell model $models/$file"
done

rm -rf "$work"
mkdir -p "$work"

# FLOW
export NUM_CORES="${NUM_CORES:-2}"
if ! make -f "$flow_home/Makefile" FLOW_HOME="$flow_home" DESIGN_CONFIG=flow/config.mk \
        WORK_HOME="$work" finish > "$work/flow.log" 2>&1; then
    tail -n 30 "$work/flow.log" >&2
    fail "the OpenROAD flow stopped, see $work/flow.log"
fi
for file in 6_final.odb 6_final.spef 6_final.gds 6_final.v; do
    [ -s "$results/$file" ] || fail "the flow wrote no $results/$file"
done

# ROUTING AND ANTENNA CHECKS
# The last counts in the log are those after the final routing pass and
# the final antenna check.
[ -f "$reports/5_route_drc.rpt" ] || fail "no routing DRC report"
drc_report=$(grep -c "^violation type" "$reports/5_route_drc.rpt" || true)
drc_log=$(sed -nE 's/.*Number of violations = ([0-9]+).*/\1/p' "$logs/5_2_route.log" | tail -n 1)
antenna=$(sed -nE 's/.*ANT-0002\] Found ([0-9]+) net violations.*/\1/p' "$logs/5_2_route.log" | tail -n 1)
[ -n "$drc_log" ] || fail "no violation count in $logs/5_2_route.log"
[ -n "$antenna" ] || fail "no antenna check in $logs/5_2_route.log"
route_drc=$(( drc_report > drc_log ? drc_report : drc_log ))

# LAYOUT DRC
# The density rules are left out, because they hold on the whole die after
# fill and the controller is one block of it.
klayout -b -zz -rd in_gds="$results/6_final.gds" -rd report_file="$work/drc.lyrdb" \
    -rd densityRules=false -r "$platform/drc/sg13g2_minimal.lydrc" > "$work/drc.log" 2>&1 \
    || fail "KLayout DRC stopped, see $work/drc.log"
[ -f "$work/drc.lyrdb" ] || fail "KLayout wrote no report"
layout_drc=$(grep -c "<item>" "$work/drc.lyrdb" || true)

# TIMING
for corner in slow fast; do
    case $corner in
        slow) liberty=$platform/lib/sg13g2_stdcell_slow_1p08V_125C.lib ;;
        fast) liberty=$platform/lib/sg13g2_stdcell_fast_1p32V_m40C.lib ;;
    esac
    FLOW_RESULTS=$results FLOW_CORNER=$corner FLOW_LIBERTY=$liberty \
        openroad -exit -no_init -no_splash flow/sta.tcl > "$work/sta_$corner.log" 2>&1 \
        || fail "OpenSTA stopped at the $corner corner, see $work/sta_$corner.log"
done

setup_slow=$(figure setup_slow_ns "$work/sta_slow.log")
hold_slow=$(figure hold_slow_ns "$work/sta_slow.log")
setup_fast=$(figure setup_fast_ns "$work/sta_fast.log")
hold_fast=$(figure hold_fast_ns "$work/sta_fast.log")
drv=$(( $(figure drv_slow "$work/sta_slow.log") + $(figure drv_fast "$work/sta_fast.log") ))

# GATE-LEVEL RESET TEST
# The logic bench's reset test runs on the routed netlist with the kit's
# cell models, which are read as libraries so that only the cells in use are
# elaborated. Icarus reports every ifnone edge path of the models as
# unsupported. Such a path only sets a delay, and a run without -gspecify
# has none, so these lines are expected. Any other message of that kind
# fails the test.
iverilog -g2012 -Wall -Wno-timescale -s mode_ctrl_reset_tb -o "$work/reset_gates.vvp" \
    benches/logic/mode_ctrl_reset_tb.sv "$results/6_final.v" \
    -l "$models/sg13g2_stdcell.v" -l "$models/sg13g2_udp.v" > "$work/reset_gates_build.log" 2>&1 \
    || fail "Icarus could not compile the gate-level reset test, see $work/reset_gates_build.log"
unsupported=$(grep -Ei "sorry|error" "$work/reset_gates_build.log" \
    | grep -v "sorry: ifnone with an edge-sensitive path is not supported" || true)
[ -z "$unsupported" ] || fail "Icarus left part of the gate-level reset test out, see $work/reset_gates_build.log"
vvp -n "$work/reset_gates.vvp" > "$work/reset_gates.log" 2>&1 \
    || fail "the gate-level reset test stopped, see $work/reset_gates.log"
reset_gates=$(figure reset_unknowns "$work/reset_gates.log")

# FIGURES
echo "setup_slow_ns = $setup_slow"
echo "hold_slow_ns = $hold_slow"
echo "setup_fast_ns = $setup_fast"
echo "hold_fast_ns = $hold_fast"
echo "route_drc = $route_drc"
echo "antenna_nets = $antenna"
echo "layout_drc = $layout_drc"
echo "drv_violations = $drv"
echo "reset_unknowns_gates = $reset_gates"
worst=$(printf '%s\n' "$setup_slow" "$hold_slow" "$setup_fast" "$hold_fast" | sort -g | head -n 1)
echo "worst_slack_ns = $worst"
echo "violations = $(( route_drc + antenna + layout_drc + drv ))"

#!/usr/bin/env bash
set -euo pipefail

out="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$out"

# COMPILE
iverilog -g2012 -Wall -Wno-timescale -o "$out/mode_ctrl_tb.vvp" benches/logic/mode_ctrl_tb.sv rtl/mode_ctrl.sv
iverilog -g2012 -Wall -Wno-timescale -o "$out/mode_ctrl_reset_tb.vvp" benches/logic/mode_ctrl_reset_tb.sv rtl/mode_ctrl.sv

# SIMULATE
# Each figure must appear exactly once, so that a simulation that stops
# early fails instead of reading as zero.
run() {
    local bench=$1 figure=$2 lines
    vvp -n "$out/$bench.vvp" > "$out/$bench.log"
    lines=$(grep -E "^$figure = [0-9]+\$" "$out/$bench.log" || true)
    if [ "$(printf '%s' "$lines" | grep -c .)" -ne 1 ]; then
        echo "logic: $bench printed no single '$figure' line" >&2
        exit 1
    fi
    echo "$lines"
}

run mode_ctrl_tb failures
run mode_ctrl_reset_tb reset_unknowns

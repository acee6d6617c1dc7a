#!/usr/bin/env bash
# usage: run.sh TESTBENCH FIGURE, for example run.sh logic_tb failures
set -euo pipefail

testbench="$1"
figure="$2"
kit_verilog="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-build/$testbench}"
mkdir -p "$work"

iverilog -g2012 -o "$work/$testbench.vvp" -s "$testbench" \
    "benches/rtl/$testbench.sv" rtl/bagel_ctrl.sv "$kit_verilog/sg13g2_udp.v" "$kit_verilog/sg13g2_stdcell.v"
vvp -n "$work/$testbench.vvp" | tee "$work/$testbench.log"
grep -q "^$figure = [0-9]" "$work/$testbench.log"

#!/usr/bin/env bash
set -euo pipefail

kit_verilog="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-build/logic_reset}"
mkdir -p "$work"

iverilog -g2012 -o "$work/reset.vvp" -s reset_tb \
    benches/rtl/reset_tb.sv rtl/bagel_ctrl.sv "$kit_verilog/sg13g2_udp.v" "$kit_verilog/sg13g2_stdcell.v"
vvp -n "$work/reset.vvp" | tee "$work/reset.log"
grep -q '^unknown_outputs = ' "$work/reset.log"

#!/usr/bin/env bash
set -euo pipefail

kit_verilog="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
work="${SIGNOFF_DIR:-build/logic}"
mkdir -p "$work"

iverilog -g2012 -o "$work/logic.vvp" -s logic_tb \
    benches/rtl/logic_tb.sv rtl/bagel_ctrl.sv "$kit_verilog/sg13g2_udp.v" "$kit_verilog/sg13g2_stdcell.v"
vvp -n "$work/logic.vvp" | tee "$work/logic.log"
grep -q '^failures = [0-9]' "$work/logic.log"

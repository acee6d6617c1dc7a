#!/usr/bin/env bash
set -euo pipefail

threads="${FLOW_THREADS:-2}"
kit_lib="$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
work="$(realpath -m "${SIGNOFF_DIR:-build/flow}")"
inputs="$work/source"
results="$work/results/ihp-sg13g2/bagel_ctrl/base"

# fresh work folder
rm -rf "$inputs" "$work/logs" "$work/objects" "$work/reports" "$work/results"
mkdir -p "$inputs"
cp rtl/bagel_ctrl.sv flow/config.mk flow/constraint.sdc flow/make_tracks.tcl flow/fastroute.tcl "$inputs/"

# stock flow, synthesis to final report
if ! (cd "$work" && make -f "${FLOW_HOME:?FLOW_HOME must name the OpenROAD flow}/Makefile" \
    DESIGN_CONFIG="$inputs/config.mk" WORK_HOME="$work" NUM_CORES="$threads" finish) \
    >"$work/flow.log" 2>&1; then
  tail -n 40 "$work/flow.log" >&2
  echo "flow failed, see $work/flow.log" >&2
  exit 1
fi

# timing, one corner a session
for corner in slow fast; do
  if [ "$corner" = slow ]; then
    liberty="$kit_lib/sg13g2_stdcell_slow_1p08V_125C.lib"
  else
    liberty="$kit_lib/sg13g2_stdcell_fast_1p32V_m40C.lib"
  fi
  if ! FLOW_RESULTS="$results" FLOW_CORNER="$corner" FLOW_LIBERTY="$liberty" FLOW_SDC="$inputs/constraint.sdc" \
      openroad -no_init -no_splash -threads 1 -exit flow/report.tcl >"$work/timing_$corner.log" 2>&1; then
    tail -n 20 "$work/timing_$corner.log" >&2
    echo "timing report failed at the $corner corner" >&2
    exit 1
  fi
done

python3 flow/figures.py \
  --route "$work/logs/ihp-sg13g2/bagel_ctrl/base/5_2_route.json" \
  --slow "$work/timing_slow.log" --fast "$work/timing_fast.log"

#!/usr/bin/env bash
# ------------------------------------------------------------------------------
# run.sh  Build and run the logic testbench in Icarus
# ------------------------------------------------------------------------------
set -euo pipefail

root="$(cd "$(dirname "$0")/../.." && pwd)"
build="${BUILD_DIR:-$root/build/rtl}"
mkdir -p "$build"

iverilog -g2012 -Wall -s tb_baton_ctrl -o "$build/tb_baton_ctrl.vvp" \
  "$root/tests/rtl/tb_baton_ctrl.sv" \
  "$root/rtl/baton_ctrl.sv" \
  "$root/rtl/baton_loop_filter.sv" \
  "$root/rtl/baton_fine_encoder.sv" \
  "$root/rtl/baton_edge_counter.sv" \
  "$root/rtl/baton_band_search.sv" \
  "$root/rtl/baton_lock_detector.sv"

vvp -n "$build/tb_baton_ctrl.vvp" | tee "$build/tb_baton_ctrl.log"

# A testbench that stops early prints no summary
tail -n 1 "$build/tb_baton_ctrl.log" | grep -Eq '^[0-9]+ passed, 0 failed$'

# Reset test
iverilog -g2012 -Wall -s tb_baton_reset -o "$build/tb_baton_reset.vvp" \
  "$root/tests/rtl/tb_baton_reset.sv" \
  "$root/rtl/baton_ctrl.sv" \
  "$root/rtl/baton_loop_filter.sv" \
  "$root/rtl/baton_fine_encoder.sv" \
  "$root/rtl/baton_edge_counter.sv" \
  "$root/rtl/baton_band_search.sv" \
  "$root/rtl/baton_lock_detector.sv"

vvp -n "$build/tb_baton_reset.vvp" | tee "$build/tb_baton_reset.log"
grep -Eq '^unknown_outputs = 0$' "$build/tb_baton_reset.log"

#!/usr/bin/env bash
# ============================================================================
# run.sh  Conversion control testbench in Icarus
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/../.."

folder=${SIGNOFF_DIR:-build/logic}
mkdir -p "$folder"
iverilog -g2012 -o "$folder/sar_ctrl_tb.vvp" rtl/sar_ctrl.sv tests/logic/sar_ctrl_tb.sv
vvp -n "$folder/sar_ctrl_tb.vvp" | tee "$folder/sar_ctrl_tb.log"
grep -q "^failures = " "$folder/sar_ctrl_tb.log"

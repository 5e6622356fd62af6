#!/usr/bin/env bash
# Controller logic: Verilator self-checking bench and Icarus reset test
set -euo pipefail
root=$(pwd)
work=${SIGNOFF_DIR:-build/ctrl_bench}
mkdir -p "$work"
cd "$work"

rtl=$root/rtl/dldo_ctrl.sv
rm -rf obj_dir
verilator --binary --timing -Wall -Wno-fatal -j 2 --top-module dldo_ctrl_tb \
    "$rtl" "$root/rtl/tb/dldo_ctrl_tb.sv" > verilator.log 2>&1 || { cat verilator.log; exit 1; }
./obj_dir/Vdldo_ctrl_tb > bench.log
grep -E '^(checks|failures) = [0-9]+$' bench.log
test "$(grep -cE '^(checks|failures) = [0-9]+$' bench.log)" -eq 2

iverilog -g2012 -o reset.vvp "$rtl" "$root/rtl/tb/dldo_ctrl_reset_tb.sv"
vvp -n reset.vvp > reset.log
grep -E '^reset_unknown = [0-9]+$' reset.log

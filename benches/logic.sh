#!/usr/bin/env bash
# Compiles and runs the SAR's self-checking testbench in Icarus.
set -euo pipefail
work=${SIGNOFF_DIR:-build/logic}
mkdir -p "$work"

iverilog -g2012 -Wall -o "$work/sar_trim_tb.vvp" rtl/sar_trim.sv tb/trim_model.sv tb/sar_trim_tb.sv \
  > "$work/compile.log" 2>&1 || { cat "$work/compile.log"; echo "error: the testbench did not compile" >&2; exit 1; }

status=0
vvp -n "$work/sar_trim_tb.vvp" > "$work/sim.log" 2>&1 || status=$?
cat "$work/sim.log"
[ "$status" -eq 0 ] || { echo "error: vvp stopped with status $status" >&2; exit 1; }

# Exactly one count, printed as the testbench's last figure
count=$(grep -cE '^failures = [0-9]+$' "$work/sim.log" || true)
[ "$count" -eq 1 ] || { echo "error: the testbench printed $count failures lines, expected one" >&2; exit 1; }
grep -qE '^checks = [1-9][0-9]*$' "$work/sim.log" || { echo "error: the testbench ran no checks" >&2; exit 1; }

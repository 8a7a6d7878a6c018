#!/usr/bin/env bash
# ORFS flow of sar_trim at 10 MHz, the kit's KLayout DRC on its GDS, and timing at both corners.
set -euo pipefail
root=$(pwd)
work=$(realpath -m "${SIGNOFF_DIR:-$root/build/flow}")
cores=${NUM_CORES:-2}
results=$work/orfs/results/ihp-sg13g2/sar_trim/base
logs=$work/orfs/logs/ihp-sg13g2/sar_trim/base
reports=$work/orfs/reports/ihp-sg13g2/sar_trim/base

fail() {
  echo "error: $*" >&2
  exit 1
}

[ -n "${FLOW_HOME:-}" ] || fail "FLOW_HOME does not name the OpenROAD flow scripts"
[ -n "${PYTHON_EXE:-}" ] || fail "PYTHON_EXE does not name a Python with the klayout module"

rm -rf "$work/orfs" "$work/drc"
mkdir -p "$work/orfs"

# FLOW
# Run from the work folder: the flow leaves files in its current folder.
flow_make() {
  (cd "$work/orfs" && make -f "$FLOW_HOME/Makefile" FLOW_HOME="$FLOW_HOME" DESIGN_CONFIG="$root/flow/config.mk" \
    PROJECT_ROOT="$root" WORK_HOME="$work/orfs" NUM_CORES="$cores" \
    OPENROAD_EXE="$(command -v openroad)" YOSYS_EXE="$(command -v yosys)" "$@")
}

flow_make finish > "$work/flow.log" 2>&1 || { tail -n 40 "$work/flow.log"; fail "the flow stopped (log: $work/flow.log)"; }
for file in 6_final.odb 6_final.gds 6_final.spef 1_2_yosys.v; do
  [ -s "$results/$file" ] || fail "the flow wrote no $file"
done
[ -f "$reports/5_route_drc.rpt" ] || fail "the detailed router wrote no 5_route_drc.rpt"

# TIMING
for corner in slow fast; do
  variable=${corner^^}_LIB_FILES
  libraries=$(flow_make -s "print-$variable" | sed -n "s/^$variable: //p")
  [ -n "$libraries" ] || fail "the flow gives no $variable"
  FLOW_RESULTS=$results FLOW_LIBERTY=$libraries FLOW_SDC=$root/flow/constraint.sdc \
    openroad -no_init -exit -threads "$cores" "$root/flow/timing.tcl" > "$work/timing_$corner.log" 2>&1 \
    || { tail -n 20 "$work/timing_$corner.log"; fail "timing at the $corner corner stopped"; }
  if grep -q "^\[ERROR" "$work/timing_$corner.log"; then
    fail "timing at the $corner corner reported an error (log: $work/timing_$corner.log)"
  fi
done

# KLAYOUT DRC
# The kit's main and extra rules, on one thread. Density is a rule of the filled chip, so it is
# left out here. run_drc.py exits with 1 on violations too, so its report is judged instead.
mkdir -p "$work/drc"
"$PYTHON_EXE" "$PDK_ROOT/ihp-sg13g2/libs.tech/klayout/tech/drc/run_drc.py" --path="$results/6_final.gds" \
  --topcell=sar_trim --run_dir="$work/drc" --mp=1 --no_density > "$work/drc.log" 2>&1 || true

# FIGURES
python3 -m alyribbonamp.flow_figures "$work"

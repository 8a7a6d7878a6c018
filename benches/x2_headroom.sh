#!/usr/bin/env bash
# The stage-currents bench with the CB bases' DC feed moved by a fixed voltage, each shift in a copy
# of the project: a DC source in series with xrvcb (design/alyribbonamp.sp) moves the stage's vcb,
# and so x2, by the shift, while cb_bias and the replica's vcb stay as designed. It shows where x2
# runs the CE's base-collector junction or the CB's knee into the compression.
# usage: benches/x2_headroom.sh RECORD CORNERS SHIFT...   (shifts in V, 0 for the design as it is)
set -uo pipefail
record=$1 corners=$2
shift 2
shifts="$*"
root=$(pwd)
work=$root/build/x2_headroom
rm -rf "$work"
mkdir -p "$work"
count=$(tr ',' '\n' <<< "$corners" | wc -l)

# COPIES AND RUNS
# Every copy runs its corners at once, one core a corner.
for shift_v in $shifts; do
  copy="$work/shift_$shift_v"
  benches/variant.sh "$copy" "s/^xrvcb vcbs vcb gnd (.*)$/xrvcb vcbs vcbshift gnd \\1\\nvx2shift vcbshift vcb dc $shift_v ; x2 moved by $shift_v V/" design/alyribbonamp.sp || exit 1
  mkdir -p "$copy/build" && cp build/rc_stage.gds "$copy/build/"
  (cd "$copy" && signoff sim benches/records.toml stage_currents --corner "$corners" -j "$count" > "$work/log_$shift_v" 2>&1) &
done
wait

# RECORD
status=0
{
  echo "# made by: make $record, which runs benches/x2_headroom.sh: signoff sim benches/records.toml"
  echo "# stage_currents --corner $corners in copies of the project whose CB base feed (xrvcb in"
  echo "# design/alyribbonamp.sp) has a DC source in series that moves the stage's vcb and x2 by each of"
  echo "# $shifts V; rc_stage extracted (capacitance only), the other blocks schematic"
  echo "# columns a corner: shift, OP1dB, the CE's largest Vbc at OP1dB, and at the drive point nearest"
  echo "# OP1dB the least Vce of the CE and of the CB, the CB's least emitter current, the stage current's rise,"
  echo "# and the CB's base DC current (both sides) and largest Vce at that point and at the hardest drive"
  for shift_v in $shifts; do
    copy="$work/shift_$shift_v"
    runs="$copy/build/signoff/records.sim.stage_currents/spec/stage_currents"
    echo "## x2 moved by $shift_v V"
    grep -E "^vx2shift|^xrvcb" "$copy/design/alyribbonamp.sp" | sed 's/^/# /'
    grep -E "^stage_currents |^row |error" "$work/log_$shift_v" || { echo "error: no figures from the run at $shift_v V"; status=1; }
    for corner in ${corners//,/ }; do
      table="$runs/$corner/stage_currents"
      [ -f "$table" ] || { echo "error: $corner at $shift_v V: no table written"; status=1; continue; }
      python3 - "$table" "$work/log_$shift_v" "$corner" "$shift_v" <<'PY' || status=1
import re, sys
from alyribbonamp.currents import SIDE_COLUMNS
table, log, corner, shift = sys.argv[1:]
# A device row is the point, the side and the table's side columns, in their order
width = 2 + len(SIDE_COLUMNS)
column = {key: 2 + index for index, (key, _, _) in enumerate(SIDE_COLUMNS)}
text = open(log).read()
line = re.search(rf"^stage_currents {corner}: (.*)$", text, flags=re.M)
if not line:
    sys.exit(f"error: {corner} at {shift} V: no figures line")
figures = dict(re.findall(r"(\w+)=([-0-9.e+]+)", line.group(1)))
point = int(float(figures["nearest_point"]))
rows = [row.split() for row in open(table) if re.match(rf"^\s+{point}\s+a\s+-?[0-9]", row)]
devices = [row for row in rows if len(row) == width]
if not devices:
    sys.exit(f"error: {corner} at {shift} V: no device row at point {point}")
row = devices[0]
print(f"{corner} shift {shift} V: op1db_dbm {float(figures['op1db_dbm']):.3f}, "
      f"ce_vbc_at_op1db_v {float(figures['ce_vbc_at_op1db_v']):.3f}, point {point}: "
      f"vce_ce_min_v {row[column['ce_vce_least']]}, vce_cb_min_v {row[column['cb_vce_least']]}, "
      f"cbe_min_ma {row[column['cb_emitter_least']]}, "
      f"idc_rise_pct {float(figures['idc_rise_pct']):.2f}, "
      f"cb_ib_nearest_ua {float(figures['cb_ib_nearest_ua']):.1f}, cb_vce_max_nearest_v {float(figures['cb_vce_max_nearest_v']):.3f}, "
      f"cb_ib_last_ua {float(figures['cb_ib_last_ua']):.1f}, cb_vce_max_last_v {float(figures['cb_vce_max_last_v']):.3f}")
PY
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"
exit $status

#!/usr/bin/env bash
# Drive at ff_hot with the stage's bus inductances (stage_buses) as estimated, halved and doubled,
# each in a copy of the project. The coils and baluns stay as designed.
# usage: benches/bus_scale.sh RECORD [signoff sim options]
set -uo pipefail
source benches/copies.sh
record=$1
shift
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
figures="gain_ac_db|op1db_dbm|pae_peak_pct|ampm_deg|vce_peak_v"

{
  echo "# made by: make $record, which runs benches/bus_scale.sh: signoff sim signoff/alyribbonamp.toml drive"
  echo "# --corner ff_hot $* in copies of the project whose stage_buses inductors (design/passives.sp) are"
  echo "# scaled by 0.5, 1 and 2; rc_stage extracted (capacitance only), the other blocks schematic"
  for share in 0.5 1 2; do
    copy="$work/buses_$share"
    copy_project "$copy"
    python3 - "$copy/design/passives.sp" "$share" <<'PY' || { echo "error: no copy scaled by $share"; continue; }
import re, sys
path, share = sys.argv[1], float(sys.argv[2])
text = open(path).read()
start, end = text.index(".subckt stage_buses"), text.index(".ends stage_buses")
body = re.sub(r"^(l\w+ \S+ \S+ )([0-9.]+)p", lambda m: f"{m.group(1)}{float(m.group(2)) * share:g}p", text[start:end], flags=re.M)
if share != 1 and body == text[start:end]:
    sys.exit("no inductor scaled")
open(path, "w").write(text[:start] + body + text[end:])
PY
    # the three copies run at once, one core each
    (cd "$copy" && signoff sim signoff/alyribbonamp.toml drive --corner ff_hot "$@" > "$work/log_$share" 2>&1) &
  done
  wait
  for share in 0.5 1 2; do
    copy="$work/buses_$share"
    echo "## bus inductance x $share"
    grep -v "^Not a sign-off" "$work/log_$share" 2>/dev/null || echo "error: no run log for $share"
    for log in "$copy"/build/signoff/alyribbonamp.sim.drive/spec/drive/*/post.log; do
      [ -f "$log" ] || { echo "error: no drive figures for $share"; continue; }
      echo "$(basename "$(dirname "$log")"): $(cat "$(dirname "$log")/run.log" "$log" | grep -E "^($figures) = " | tr '\n' ' ')"
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"

#!/usr/bin/env bash
# S-parameters and drive at tt and ff_hot with the ribbon coils as designed, and uncoupled (no K
# card) at the designed coils' differential inductance L (1 + k) and at their own L, each in a copy
# of the project. Everything else stays as designed.
# usage: benches/ribbon_coupling.sh RECORD
set -uo pipefail
source benches/copies.sh
record=$1
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
corners=tt,ff_hot
figures="code|gain_db|s11_db|k_min|gain_ac_db|op1db_dbm|pae_peak_pct|ampm_deg|vce_peak_v"
variants="designed uncoupled_equal_ldm uncoupled_equal_l"

# COPIES
for variant in $variants; do
  copy="$work/$variant"
  copy_project "$copy"
  python3 - "$copy/design/passives.sp" "$variant" <<'PY' || { echo "error: no copy for $variant" >&2; exit 1; }
import re, sys
path, variant = sys.argv[1], sys.argv[2]
text = open(path).read()
start, end = text.index(".subckt ribbon_coils"), text.index(".ends ribbon_coils")
body = text[start:end]
coupling = re.search(r"^kab la lb ([0-9.]+)", body, flags=re.M)
if not coupling:
    sys.exit("no coupling card kab in ribbon_coils")
k = float(coupling.group(1))
if variant != "designed":
    body = body.replace(coupling.group(0), "* kab removed: uncoupled")
if variant == "uncoupled_equal_ldm":
    body, count = re.subn(r"^(l[ab] \S+ \S+ )([0-9.]+)p", lambda m: f"{m.group(1)}{float(m.group(2)) * (1 + k):g}p", body, flags=re.M)
    if count != 2:
        sys.exit("la and lb not found")
open(path, "w").write(text[:start] + body + text[end:])
PY
done

# RUNS
# The three copies run at once, one core each, sp then drive.
for variant in $variants; do
  (cd "$work/$variant" && {
    signoff sim signoff/alyribbonamp.toml sp --corner $corners -j 1
    signoff sim signoff/alyribbonamp.toml drive --corner $corners -j 1
  } > "$work/log_$variant" 2>&1) &
done
wait

# RECORD
{
  echo "# made by: make $record, which runs benches/ribbon_coupling.sh: signoff sim signoff/alyribbonamp.toml sp"
  echo "# and drive --corner $corners in copies of the project whose ribbon_coils (design/passives.sp) are as"
  echo "# designed, uncoupled at the designed L (1 + k), and uncoupled at the designed L; rc_stage extracted"
  echo "# (capacitance only), the other blocks schematic"
  for variant in $variants; do
    copy="$work/$variant"
    echo "## $variant"
    sed -n '/^kab\|^\* kab\|^l[ab] /p' "$copy/design/passives.sp" | sed 's/^/# /'
    grep -E "^row |^error" "$work/log_$variant" 2>/dev/null || echo "error: no run log for $variant"
    for bench in sp drive; do
      for log in "$copy"/build/signoff/alyribbonamp.sim.$bench/spec/$bench/*/run.log; do
        [ -f "$log" ] || { echo "error: no $bench figures for $variant"; continue; }
        echo "$bench $(basename "$(dirname "$log")"): $(cat "$log" "$(dirname "$log")/post.log" 2>/dev/null | grep -E "^($figures) = " | tr '\n' ' ')"
      done
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"

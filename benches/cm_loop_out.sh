#!/usr/bin/env bash
# Common-mode K and the output loop bench's impedances at two corners, on the design as it is and on
# a copy whose damping_out keeps its legs and midpoint but loses its capacitors and lines.
# usage: benches/cm_loop_out.sh RECORD [CORNERS]
set -uo pipefail
record=$1 corners=${2:-ff_cold,ss_hot}
root=$(pwd)
work=$root/build/cm_loop_out
rm -rf "$work"
mkdir -p "$work"

# COPIES
source benches/copies.sh
copy_project "$work/designed"
copy_project "$work/no_output_caps"
python3 - "$work/no_output_caps/design/passives.sp" <<'PY' || exit 1
import re
import sys

path = sys.argv[1]
text = open(path).read()
start = text.index(".subckt damping_out")
stop = text.index(".ends damping_out")
body = text[start:stop]
lines = [line for line in body.splitlines() if not re.match(r"(lf[ab]|xco[ab]) ", line)]
body = "\n".join(lines) + "\n"
body = re.sub(r"^(xrlo[ab]) f([ab]) ", lambda m: f"{m[1]} {'outp' if m[2] == 'a' else 'outn'} ", body, flags=re.M)
open(path, "w").write(text[:start] + body + text[stop:])
PY

# RUNS
# The copies run at once, one core each.
for variant in designed no_output_caps; do
  run_cm_and_loop "$work" "$variant" "$corners" cm_loop_out &
done
wait

# RECORD
status=0
{
  echo "# made by: make $record, which runs benches/cm_loop_out.sh: signoff sim signoff/alyribbonamp.toml cm and"
  echo "# signoff sim benches/records.toml cm_loop_out at $corners, in a copy of the project as it is and in one"
  echo "# whose damping_out (design/passives.sp) keeps its legs and its midpoint but has no capacitors"
  echo "# and no lines; rc_stage extracted (capacitance only), the other blocks schematic. The K tables come"
  echo "# from python3 -m alyribbonamp.post cm_band on the cm run's S-parameters, the impedances from the"
  echo "# cm_loop_out bench's post."
  for variant in designed no_output_caps; do
    copy="$work/$variant"
    echo "## $variant"
    echo "### damping_out"
    sed -n '/^.subckt damping_out/,/^.ends damping_out/p' "$copy/design/passives.sp"
    grep -E "^(cm|cm_loop_out) |^row " "$work/log_$variant" || { echo "error: no figures from the runs of $variant"; status=1; }
    for corner in ${corners//,/ }; do
      cm_run="$copy/build/signoff/alyribbonamp.sim.cm/spec/cm/$corner"
      loop_run="$copy/build/signoff/records.sim.cm_loop_out/spec/cm_loop_out/$corner"
      echo "### $corner: where the common-mode K is below 1 and which port reflects more than it receives"
      SIGNOFF_DIR="$cm_run" python3 -m alyribbonamp.post cm_band 2>&1 || status=1
      echo "### $corner: common-mode K, |delta|, |S11| and |S22| at whole GHz"
      awk '/^#/ || $1 == int($1)' "$cm_run/cm_band_table.txt" 2>/dev/null || { echo "error: no K table for $variant"; status=1; }
      echo "### $corner: impedances a side, common mode: node, looking into the devices, looking into the branch"
      echo "# port: core output against the bench's 50 ohm port; collector: CB collectors against the output"
      echo "# bus, damping_out and port; x2: CB emitters against the x2 bus, coil and CE; b2: CB bases and"
      echo "# their feed against the decoupling and its return"
      cat "$loop_run/cm_loop_out_table.txt" 2>/dev/null || { echo "error: no impedance table for $variant"; status=1; }
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"
exit $status

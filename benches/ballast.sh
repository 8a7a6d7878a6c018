#!/usr/bin/env bash
# Stage-to-replica ratio with every per-instance ballast scaled, in copies of the project.
# usage: benches/ballast.sh RECORD
set -uo pipefail
record=$1
root=$(pwd)
work=$(mktemp -d)
design=$(grep -m1 -oE " vbce gnd rppd w=0\.5u l=[0-9.]+u" cells/rc_stage.sp | grep -oE "[0-9.]+u$")
value=${design%u}
trap 'rm -rf "$work"' EXIT

{
  echo "# made by: make $record, which runs benches/ballast.sh: signoff sim signoff/alyribbonamp.toml trim --schematic"
  echo "# --corner ss_hot,ss_cold --samples 0 in a copy of the project with the ballast length changed in"
  echo "# rc_stage and bias_dac alike (l=$design is the design); schematic netlists"
  for length in $(python3 -c "print(*(f'{$value * share:g}u' for share in (0.5, 1, 1.5)))"); do
    copy="$work/ballast_$length"
    same=0; [ "$length" = "$design" ] && same=1
    VARIANT_SAME=$same benches/variant.sh "$copy" "s/( vbce gnd rppd w=0\.5u) l=[0-9.]+u/\1 l=$length/" cells/rc_stage.sp cells/bias_dac.sp \
      || { echo "error: no copy with l=$length"; continue; }
    echo "## ballast rppd w=0.5u l=$length"
    (cd "$copy" && signoff sim signoff/alyribbonamp.toml trim --schematic --corner ss_hot,ss_cold --samples 0 2>&1 | grep -v "^Not a sign-off")
    for log in "$copy"/build/signoff/alyribbonamp.sim.trim/spec/trim/*/run.log; do
      echo "$(basename "$(dirname "$log")"): $(grep -E '^(code|iq_ma|stage_replica_ratio) = ' "$log" | tr '\n' ' ')"
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"

#!/usr/bin/env bash
# Trim with the stage's 32 CE emitters 0.5 K warmer than the replica's, in a copy of the project.
# ngspice has no thermal coupling, so the CB devices' heat over the CE row is given as dtemp.
# usage: benches/warm_stage.sh RECORD
set -uo pipefail
record=$1
root=$(pwd)
work=$(mktemp -d)
trap 'rm -rf "$work"' EXIT
corners=tt,ss_cold,ff_cold,ff_hot

{
  echo "# made by: make $record, which runs benches/warm_stage.sh: signoff sim signoff/alyribbonamp.toml trim --schematic"
  echo "# --corner $corners --samples 0, first on the design, then in a copy of the project in which"
  echo "# the 32 CE emitters of rc_stage (xq1a01 to xq1b16) carry dtemp=0.5; schematic netlists"
  benches/variant.sh "$work/warm" "s/^(xq1[ab][0-9]{2} .* npn13G2 Nx=1)$/\1 dtemp=0.5/" cells/rc_stage.sp \
    || echo "error: no warm copy"
  for tree in "$root" "$work/warm"; do
    [ "$tree" = "$root" ] && echo "## design" || echo "## stage 0.5 K warmer"
    (cd "$tree" && signoff sim signoff/alyribbonamp.toml trim --schematic --corner $corners --samples 0 \
      --out "$work/out_$(basename "$tree")" 2>&1 | grep -v "^Not a sign-off")
    for log in "$work/out_$(basename "$tree")"/spec/trim/*/run.log; do
      echo "$(basename "$(dirname "$log")"): $(grep -E '^(code|iq_ma|stage_replica_ratio) = ' "$log" | tr '\n' ' ')"
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"

#!/usr/bin/env bash
# One CB device has no vdd, so it runs as a command bench at each corner's models and temperature.
set -euo pipefail
root=$(pwd)
deck=$SIGNOFF_DIR/cb_avalanche.sp
{
  echo "alyribbonamp CB device, DC base current against Vcb"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $root/benches/cb_avalanche.inc"
  echo ".end"
} > "$deck"
cd "$SIGNOFF_DIR"
ngspice -b "$deck" > cb_avalanche.log 2>&1 || { tail -5 cb_avalanche.log >&2; exit 1; }
if grep -qiE "error|warning: .*(singular|failed)" cb_avalanche.log; then
  grep -iE "error|failed" cb_avalanche.log | head -3 >&2
  exit 1
fi
figures=$(grep -E '^ib_[a-z0-9_]+ = [-0-9.e+]+$' cb_avalanche.log)
[ "$(wc -l <<< "$figures")" = 6 ] || { echo "error: the deck printed $(wc -l <<< "$figures") of its 6 figures" >&2; exit 1; }
echo "$figures"

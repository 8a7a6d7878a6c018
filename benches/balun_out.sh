#!/usr/bin/env bash
# The output balun has no vdd, so it runs as a command bench at each corner's models and vcc.
set -euo pipefail
root=$(pwd)
deck=$SIGNOFF_DIR/balun_out.sp
{
  echo "alyribbonamp output balun alone at 28 GHz"
  echo ".include $SIGNOFF_HEADER"
  echo ".include $root/design/passives.sp"
  echo ".include $root/benches/balun_out.inc"
  echo ".end"
} > "$deck"
cd "$SIGNOFF_DIR"
ngspice -b "$deck" > balun_out.log 2>&1 || { tail -5 balun_out.log >&2; exit 1; }
if grep -qiE "error|warning: .*(singular|failed)" balun_out.log; then
  grep -iE "error|failed" balun_out.log | head -3 >&2
  exit 1
fi
figures=$(grep -E '^(balun|port)_(r_ohm|x_ohm|eff) = ' balun_out.log)
[ "$(wc -l <<< "$figures")" = 6 ] || { echo "error: the deck printed $(wc -l <<< "$figures") of its 6 figures" >&2; exit 1; }
echo "$figures"

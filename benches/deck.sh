#!/usr/bin/env bash
# Runs a circuit that has no vdd as a command bench, at each corner's models, temperature and vcc:
# a deck of the corner's header and the project files named, ngspice in the run folder, and the
# figures it printed, all of them or an error.
# usage: benches/deck.sh NAME FIGURES COUNT FILE...
#   NAME: the deck's and the log's name; FIGURES: a regular expression of the figure names;
#   COUNT: how many figure lines the deck prints; FILE: project files that the deck includes
set -euo pipefail
name=$1 figures=$2 count=$3
shift 3
root=$(pwd)
deck=$SIGNOFF_DIR/$name.sp
{
  echo "alyribbonamp $name"
  echo ".include $SIGNOFF_HEADER"
  for file in "$@"; do
    echo ".include $root/$file"
  done
  echo ".end"
} > "$deck"
cd "$SIGNOFF_DIR"
ngspice -b "$deck" > "$name.log" 2>&1 || { tail -5 "$name.log" >&2; exit 1; }
if grep -qiE "error|warning: .*(singular|failed)" "$name.log"; then
  grep -iE "error|failed" "$name.log" | head -3 >&2
  exit 1
fi
found=$(grep -E "^($figures) = [-0-9.e+]+$" "$name.log" || true)
lines=$(grep -c . <<< "$found" || true)
[ "$lines" = "$count" ] || { echo "error: the deck printed $lines of its $count figures" >&2; exit 1; }
echo "$found"

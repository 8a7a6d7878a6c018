#!/usr/bin/env bash
# Runs one bench with signoff sim and keeps its output as a record, failures too.
# usage: benches/record.sh RECORD CONFIG BENCH CORNERS FIGURES [signoff sim options]
# FIGURES is a regular expression of figure names to list from every run's log, or "" for none.
set -uo pipefail
record=$1 config=$2 bench=$3 corners=$4 figures=$5
shift 5
runs="build/signoff/$(basename "$config" .toml).sim.$bench/spec/$bench"
options=("$@")
for index in "${!options[@]}"; do
  [ "${options[$index]}" = --out ] && runs="${options[$((index + 1))]}/spec/$bench"
done

{
  echo "# made by: make $record, which runs: signoff sim $config $bench --corner $corners $*"
  case "$config $*" in
    *--schematic*) echo "# schematic netlists; the lines below are the command's own output" ;;
    *) echo "# rc_stage extracted (capacitance only), the other blocks schematic; the lines below are the command's own output" ;;
  esac
  signoff sim "$config" "$bench" --corner "$corners" "$@" 2>&1
  echo "# exit status $?"
  if [ -n "$figures" ]; then
    echo "# per run, from each run.log and post.log"
    for log in "$runs"/*/run.log; do
      [ -f "$log" ] || continue
      values=$(cat "$log" "$(dirname "$log")/post.log" 2>/dev/null | grep -E "^($figures) = " | tr '\n' ' ')
      echo "$(basename "$(dirname "$log")"): ${values:-no figure printed}"
    done
  fi
} > "$record.tmp"
mv "$record.tmp" "$record"

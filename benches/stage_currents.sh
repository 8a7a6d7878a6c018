#!/usr/bin/env bash
# Runs the stage-currents bench with signoff sim and keeps each run's table as a record, failures too.
# usage: benches/stage_currents.sh RECORD CORNERS [signoff sim options]
set -uo pipefail
record=$1 corners=$2
shift 2
config=benches/records.toml bench=stage_currents
runs="build/signoff/records.sim.$bench/spec/$bench"

# A table left by an earlier run must not stand in for one that this run failed to write
rm -f "$runs"/*/stage_currents

{
  echo "# made by: make $record, which runs: signoff sim $config $bench --corner $corners $*"
  echo "# rc_stage extracted (capacitance only), the other blocks schematic; the lines below are the command's own output"
  signoff sim "$config" "$bench" --corner "$corners" "$@" 2>&1
  echo "# exit status $?"
  echo "# per run, the table that alyribbonamp.currents wrote from the run's stage_record"
  IFS=, read -ra names <<< "$corners"
  for corner in "${names[@]}"; do
    echo
    if [ -f "$runs/$corner/stage_currents" ]; then
      cat "$runs/$corner/stage_currents"
    else
      echo "$corner: no table written"
    fi
  done
} > "$record.tmp"
mv "$record.tmp" "$record"

#!/usr/bin/env bash
# The cosimulation's hard cases, each a run of its own: Iref a sixteenth of an LSB above and below
# the edge between codes 15 and 16 (the MSB's decision on the least overdrive), at every corner, and
# Iref far below and above the range (the search ends at code 0 or 31) at ss_hot and ff_hot.
# usage: benches/cosim_cases.sh RECORD [signoff sim options]
set -uo pipefail
record=$1
shift
corners="tt ss_hot ss_cold ff_cold ff_hot"
edge_runs=build/signoff/records.sim.code_edge/spec/code_edge
cosim_runs=build/signoff/records.sim.cosim/spec/cosim

{
  echo "# made by: make $record, which runs benches/cosim_cases.sh: signoff sim benches/records.toml code_edge"
  echo "# --corner X --schematic, then signoff sim benches/records.toml cosim --corner X --at iref_ma=..."
  echo "# (rc_stage extracted, capacitance only; the other blocks schematic); figures from each run.log"
  for corner in $corners; do
    echo "## $corner, edge between codes 15 and 16"
    signoff sim benches/records.toml code_edge --corner "$corner" --schematic "$@" 2>&1 | grep -v "^Not a sign-off"
    log="$edge_runs/$corner/run.log"
    above=$(sed -n 's/^iref_above_ma = //p' "$log" 2>/dev/null)
    below=$(sed -n 's/^iref_below_ma = //p' "$log" 2>/dev/null)
    if [ -z "$above" ] || [ -z "$below" ]; then
      echo "error: no edge currents at $corner"
      continue
    fi
    signoff sim benches/records.toml cosim --corner "$corner" --at "iref_ma=$below,$above" "$@" 2>&1 | grep -v "^Not a sign-off"
    echo "# expected: code 15 at iref_ma=$below, code 16 at iref_ma=$above, or one code off where the comparator cannot resolve 1/16 LSB in its window"
  done
  echo "## rails"
  signoff sim benches/records.toml cosim --corner ss_hot,ff_hot --at iref_ma=0.3,2.0 "$@" 2>&1 | grep -v "^Not a sign-off"
  echo "# expected: code 0 at iref_ma=0.3 and code 31 at iref_ma=2.0, done asserted, no unknown bit"
} > "$record.tmp"
mv "$record.tmp" "$record"

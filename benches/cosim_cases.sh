#!/usr/bin/env bash
# The cosimulation's hard cases, each a run of its own: Iref a sixteenth of an LSB above and below
# the edge below code 8 and below code 24, at every corner, and Iref far below and above the range
# (the search ends at code 0 or 31) at ss_hot and ff_hot. At those two edges the second bit is decided
# on 1/16 LSB just after the MSB's decision left 8 LSB of the opposite sign. The edge below code 16
# is no hard case: the logic already holds code 16 from reset, so the MSB's trial moves nothing.
# usage: benches/cosim_cases.sh RECORD [signoff sim options]
set -uo pipefail
record=$1
shift
corners="tt ss_hot ss_cold ff_cold ff_hot"
edge_runs=build/signoff/records.sim.code_edge/spec/code_edge

{
  echo "# made by: make $record, which runs benches/cosim_cases.sh: signoff sim benches/records.toml code_edge"
  echo "# --corner X --schematic, then signoff sim benches/records.toml cosim --corner X --at iref_ma=..."
  echo "# (rc_stage extracted, capacitance only; the other blocks schematic); figures from each run.log"
  for corner in $corners; do
    for edge in 8 24; do
      echo "## $corner, edge between codes $((edge - 1)) and $edge"
      signoff sim benches/records.toml code_edge --corner "$corner" --at "edge_code=$edge" --schematic "$@" 2>&1 | grep -v "^Not a sign-off"
      log=$(ls "$edge_runs/${corner}_edge_code_${edge}"*/run.log 2>/dev/null | head -1)
      above=$(sed -n 's/^iref_above_ma = //p' "$log" 2>/dev/null)
      below=$(sed -n 's/^iref_below_ma = //p' "$log" 2>/dev/null)
      if [ -z "$above" ] || [ -z "$below" ]; then
        echo "error: no edge currents at $corner for code $edge"
        continue
      fi
      signoff sim benches/records.toml cosim --corner "$corner" --at "iref_ma=$below,$above" "$@" 2>&1 | grep -v "^Not a sign-off"
      echo "# expected: code $((edge - 1)) at iref_ma=$below and code $edge at iref_ma=$above, or one code off where the comparator cannot resolve 1/16 LSB in its window"
    done
  done
  echo "## rails"
  signoff sim benches/records.toml cosim --corner ss_hot,ff_hot --at iref_ma=0.3,2.0 "$@" 2>&1 | grep -v "^Not a sign-off"
  echo "# expected: code 0 at iref_ma=0.3 and code 31 at iref_ma=2.0, done asserted, no unknown bit"
} > "$record.tmp"
mv "$record.tmp" "$record"

#!/usr/bin/env bash
# Runs the trim bench over many mismatch samples and keeps its statistics as a record, failures too.
# usage: benches/seeds.sh RECORD CORNERS SAMPLES [signoff sim options]
set -uo pipefail
record=$1 corners=$2 samples=$3
shift 3
out="build/records/$(basename "$record" .txt)"

{
  echo "# made by: make $record, which runs: signoff sim signoff/alyribbonamp.toml trim --schematic --corner $corners --samples $samples $* --out $out"
  echo "# and python3 -m alyribbonamp.seeds on its runs; schematic netlists, which give the same DC as the extracted stage"
  signoff sim signoff/alyribbonamp.toml trim --schematic --corner "$corners" --samples "$samples" "$@" --out "$out" 2>&1 | grep -v "^trim .*mismatch: "
  echo "# exit status ${PIPESTATUS[0]}"
  python3 -m alyribbonamp.seeds "$out/spec/trim" 2>&1
  echo "# statistics exit status $?"
} > "$record.tmp"
mv "$record.tmp" "$record"

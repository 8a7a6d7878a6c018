#!/usr/bin/env bash
# The nutmeg search of the RF benches (the trim bench) against the SystemVerilog logic (the cosim
# bench) at every corner, nominal and with the same mismatch seeds: the code each picks.
# usage: benches/search_match.sh RECORD SAMPLES [signoff sim options]
set -uo pipefail
record=$1 samples=$2
shift 2
corners=tt,ss_hot,ss_cold,ff_cold,ff_hot
config=signoff/alyribbonamp.toml

{
  echo "# made by: make $record, which runs benches/search_match.sh: signoff sim $config trim and cosim"
  echo "# --corner $corners --schematic --samples 0 and --samples $samples $*. Both run the schematic, so that a"
  echo "# sample draws the same mismatch in both decks (the extracted stage orders its devices otherwise)."
  for run in 0 "$samples"; do
    echo "## --samples $run"
    signoff sim $config trim --corner $corners --samples "$run" --schematic "$@" 2>&1 | grep "^row "
    signoff sim $config cosim --corner $corners --samples "$run" --schematic "$@" 2>&1 | grep "^row "
    same=0 differ=0
    for log in build/signoff/alyribbonamp.sim.trim/spec/trim/*/run.log; do
      name=$(basename "$(dirname "$log")")
      nutmeg=$(sed -n 's/^code = //p' "$log" | head -1)
      logic=$(sed -n 's/^code = //p' "build/signoff/alyribbonamp.sim.cosim/spec/cosim/$name/run.log" 2>/dev/null | head -1)
      iq=$(sed -n 's/^iq_ma = //p' "build/signoff/alyribbonamp.sim.cosim/spec/cosim/$name/run.log" 2>/dev/null | head -1)
      if [ -z "$nutmeg" ] || [ -z "$logic" ]; then
        echo "$name: error: a code is missing (nutmeg '${nutmeg}', logic '${logic}')"
        differ=$((differ + 1))
      elif [ "$nutmeg" = "$logic" ]; then
        echo "$name: nutmeg $nutmeg, logic $logic, same (cosim iq_ma $iq)"
        same=$((same + 1))
      else
        echo "$name: nutmeg $nutmeg, logic $logic, differ (cosim iq_ma $iq)"
        differ=$((differ + 1))
      fi
    done
    echo "# $same same, $differ differ"
  done
} > "$record.tmp"
mv "$record.tmp" "$record"

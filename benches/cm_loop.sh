#!/usr/bin/env bash
# Common-mode K and the loop bench's impedances at one corner, on the design as it is and, while
# ribbon_coils still holds the x1 damping network (xcda, xcdb, xrdamp), on a copy without it.
# usage: benches/cm_loop.sh RECORD [CORNER]
set -uo pipefail
record=$1 corner=${2:-ff_cold}
root=$(pwd)
work=$root/build/cm_loop
rm -rf "$work"
mkdir -p "$work"
network='^(xcda|xcdb|xrdamp) '

# COPIES
source benches/copies.sh
variants="designed"
copy_project "$work/designed"
if grep -qE "$network" design/passives.sp; then
  variants="designed no_x1_network"
  copy_project "$work/no_x1_network"
  sed -i -E "/$network/d" "$work/no_x1_network/design/passives.sp"
fi

# RUNS
# The copies run at once, one core each.
for variant in $variants; do
  run_cm_and_loop "$work" "$variant" "$corner" cm_loop &
done
wait

# RECORD
status=0
{
  echo "# made by: make $record, which runs benches/cm_loop.sh: signoff sim signoff/alyribbonamp.toml cm and"
  echo "# signoff sim benches/records.toml cm_loop at $corner, in a copy of the project as it is and in one whose"
  echo "# ribbon_coils (design/passives.sp) lacks the x1 damping network; rc_stage extracted (capacitance only),"
  echo "# the other blocks schematic. The band figures and K table come from python3 -m alyribbonamp.post"
  echo "# cm_band on the cm run's S-parameters, the impedances from the cm_loop bench's post."
  [ "$variants" = designed ] && echo "# design/passives.sp holds no x1 damping network, so only the design as it is was run"
  for variant in $variants; do
    copy="$work/$variant"
    cm_run="$copy/build/signoff/alyribbonamp.sim.cm/spec/cm/$corner"
    loop_run="$copy/build/signoff/records.sim.cm_loop/spec/cm_loop/$corner"
    echo "## $variant"
    grep -E "^(cm|cm_loop) |^row " "$work/log_$variant" || { echo "error: no figures from the runs of $variant"; status=1; }
    echo "### where the common-mode K is below 1 and which port reflects more than it receives"
    SIGNOFF_DIR="$cm_run" python3 -m alyribbonamp.post cm_band 2>&1 || status=1
    echo "### common-mode K, |delta|, |S11| and |S22| at whole GHz"
    awk '/^#/ || $1 == int($1)' "$cm_run/cm_band_table.txt" 2>/dev/null || { echo "error: no K table for $variant"; status=1; }
    echo "### impedances a side, common mode: node, looking into the devices, looking into the branch"
    echo "# port: core input against the bench's 50 ohm port; base: stage input against the input bus,"
    echo "# damping_in and port; x1: CE collectors against the x1 bus, coil and CB; x2: CB emitters against"
    echo "# the x2 bus, coil and CE; b2: CB bases and their feed against the decoupling and its return"
    cat "$loop_run/cm_loop_table.txt" 2>/dev/null || { echo "error: no impedance table for $variant"; status=1; }
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"
exit $status

#!/usr/bin/env bash
# Candidate sources and fixes of the common-mode loop, each changed alone in a copy of the project
# under build/cm_candidates whose ribbon_coils lacks the x1 damping network (xcda, xcdb, xrdamp),
# except the copy named designed. Each runs cm, and sp where listed, at its corners.
# usage: benches/cm_candidates.sh RECORD
set -uo pipefail
source benches/copies.sh
record=$1
root=$(pwd)
work=$root/build/cm_candidates
rm -rf "$work"
mkdir -p "$work"
all=tt,ss_hot,ss_cold,ff_cold,ff_hot
core=design/alyribbonamp.sp
passives=design/passives.sp
network='^(xcda|xcdb|xrdamp) '
figures="k_min|k_min_ghz|gain_db|s11_db|delta_max"

# CANDIDATES
# candidate NAME CORNERS BENCHES DESCRIPTION [FILE SED_EXPRESSION]...
names=()
candidate() {
  local name=$1
  names+=("$name")
  printf '%s\n%s\n%s\n' "$2" "$3" "$4" > "$work/$name.plan"
  shift 4
  : > "$work/$name.edits"
  while [ $# -gt 0 ]; do
    printf '%s\t%s\n' "$1" "$2" >> "$work/$name.edits"
    shift 2
  done
}

# Lines added after the stage instance, at the stage's own x1 nodes
at_stage() { printf 's/^(xstage .*rc_stage)$/\\1\\n%s/' "$1"; }
# The same 14 pH away, the x1 strap's share between its taps and its middle, where a network drawn
# beside the stage would reach it. 50 mohm stands for the strap's resistance.
at_strap() {
  local lines=${1// x1a / x1at }
  at_stage "lsta x1a x1as 14p\\nrsta x1as x1at 0.05\\nlstb x1b x1bs 14p\\nrstb x1bs x1bt 0.05\\n${lines// x1b / x1bt }"
}
# Lines added to ribbon_coils, at the coil side of the x1 buses
at_coil() { printf 's/^(kab la lb 0.4.*)$/\\1\\n%s/' "$1"; }
# R and C in series from each x1 to ground
rc_to_ground() {
  printf 'xrxa x1a rxa gnd rppd w=%s l=0.5u b=0\\nxcxa rxa gnd cap_cmim w=52u l=52u\\nxrxb x1b rxb gnd rppd w=%s l=0.5u b=0\\nxcxb rxb gnd cap_cmim w=52u l=52u' "$1" "$1"
}
# Coupled inductors from x1a to x1b, the centre tap to ground through R and C: half inductance, k,
# series loss of each half, rppd width, cap_cmim side
centre_tap() {
  if [ "$3" = 0 ]; then
    printf 'lcta x1a ctx %s\\nlctb ctx x1b %s\\n' "$1" "$1"
  else
    printf 'lcta x1a cta %s\\nrcta cta ctx %s\\nlctb ctx ctb %s\\nrctb ctb x1b %s\\n' "$1" "$3" "$1" "$3"
  fi
  printf 'kct lcta lctb %s\\nxrct ctx rct gnd rppd w=%s l=0.5u b=0\\nxcct rct gnd cap_cmim w=%s l=%s' "$2" "$4" "$5" "$5"
}

candidate designed $all cm,sp "the design as it is, x1 network kept"
candidate no_x1_network $all cm,sp "the x1 network removed, nothing else changed"

# CB base return
for inductance in 15p 11.5p 8p 4p 0.1p; do
  note=""
  [ $inductance = 11.5p ] && note=", two 23 pH returns in parallel"
  candidate "cb_return_$inductance" ff_cold cm "lgcba and lgcbb $inductance instead of 23 pH$note" \
    $core "s/^(lgcb[ab] gcb[ab] gnd) 23p/\\1 $inductance/"
done
for pair in 2:100u 5:40u 10:20u 20:10u; do
  ohms=${pair%:*} width=${pair#*:}
  candidate "cb_return_r$ohms" ff_cold cm "about $ohms ohm of rppd (w $width) in series with each 23 pH return" \
    $core "s/^lgcb([ab]) gcb([ab]) gnd 23p/lgcb\\1 gcb\\1 gr\\1 23p\\nxrgcb\\1 gr\\1 gnd gnd rppd w=$width l=0.5u b=0/"
done

# CE base damping
for inductance in 50p 20p 0.1p; do
  candidate "damping_in_line_$inductance" ff_cold cm "damping_in reached through $inductance instead of 100 pH" \
    $passives "s/^(lf[ab] inp fa|lf[ab] inn fb) 100p/\\1 $inductance/"
done
candidate damping_in_line_20p_mid5 ff_cold cm "damping_in through 20 pH with a 5 ohm midpoint resistor (w 40 um) instead of 20 ohm" \
  $passives "s/^(lf[ab] inp fa|lf[ab] inn fb) 100p/\\1 20p/" $passives "s/^xrim mi gnd gnd rppd w=10u/xrim mi gnd gnd rppd w=40u/"

# Interstage inductances
candidate x1_bus_17.5p ff_cold cm "x1 buses 17.5 pH instead of 35 pH" $passives "s/^(lx1[ab] x1[ab] x1[ab]_far) 35p/\\1 17.5p/"
candidate x1_bus_0.1p ff_cold cm "x1 buses 0.1 pH" $passives "s/^(lx1[ab] x1[ab] x1[ab]_far) 35p/\\1 0.1p/"
candidate x2_bus_0.1p ff_cold cm "x2 buses 0.1 pH" $passives "s/^(lx2[ab] x2[ab] x2[ab]_far) 23p/\\1 0.1p/"
candidate buses_0.1p ff_cold cm "x1 and x2 buses 0.1 pH" \
  $passives "s/^(lx1[ab] x1[ab] x1[ab]_far) 35p/\\1 0.1p/" $passives "s/^(lx2[ab] x2[ab] x2[ab]_far) 23p/\\1 0.1p/"
for k in 0.2 0.6; do
  candidate "coil_k_$k" ff_cold cm "ribbon coil coupling $k instead of 0.4" $passives "s/^kab la lb 0.4/kab la lb $k/"
done

# x1 loads seen by both modes
for pair in 5:40u 10:20u 20:10u 50:4u; do
  ohms=${pair%:*} width=${pair#*:}
  candidate "x1_coil_rc_$ohms" ff_cold cm,sp "about $ohms ohm and 4 pF from each coil-side x1 to ground" \
    $passives "$(at_coil "$(rc_to_ground $width)")"
done
candidate x1_stage_rc_10 $all cm,sp "about 10 ohm and 4 pF from each stage-side x1 to ground" $core "$(at_stage "$(rc_to_ground 20u)")"
candidate x1_stage_rc_50 ff_cold cm,sp "about 50 ohm and 4 pF from each stage-side x1 to ground" $core "$(at_stage "$(rc_to_ground 4u)")"

# x1 centre tap, lossless coupled halves with k 0.9: the common mode sees L (1 - k) and twice R
for leakage in 10 20 30 40; do
  for pair in 2.5:80u 5:40u 10:20u 20:10u; do
    ohms=${pair%:*} width=${pair#*:}
    candidate "x1_stage_ct_leak${leakage}p_r$ohms" ff_cold cm "stage side, halves $((leakage * 10)) pH, k 0.9 ($leakage pH common mode), about $ohms ohm and 4 pF at the tap" \
      $core "$(at_stage "$(centre_tap $((leakage * 10))p 0.9 0 $width 52u)")"
  done
done

# x1 centre tap with the differential inductance that it adds
candidate x1_stage_ct_100p_k0.8_r5 $all cm,sp "stage side, halves 100 pH, k 0.8 (360 pH differential, 20 pH common mode), about 5 ohm and 4 pF" \
  $core "$(at_stage "$(centre_tap 100p 0.8 0 40u 52u)")"
candidate x1_stage_ct_100p_k0.8_r10 $all cm,sp "as above with about 10 ohm" $core "$(at_stage "$(centre_tap 100p 0.8 0 20u 52u)")"
candidate x1_stage_ct_75p_k0.8_r5 $all cm,sp "stage side, halves 75 pH, k 0.8 (270 pH differential, 15 pH common mode), about 5 ohm and 4 pF" \
  $core "$(at_stage "$(centre_tap 75p 0.8 0 40u 52u)")"
candidate x1_stage_ct_607p_k0.975_r5 $all cm,sp "stage side, halves 607.5 pH, k 0.975 (2.4 nH differential, 15 pH common mode), about 5 ohm and 4 pF" \
  $core "$(at_stage "$(centre_tap 607.5p 0.975 0 40u 52u)")"
candidate x1_coil_ct_100p_k0.8_r5 ff_cold cm,sp "coil side, halves 100 pH, k 0.8, about 5 ohm and 4 pF" \
  $passives "$(at_coil "$(centre_tap 100p 0.8 0 40u 52u)")"
candidate x1_coil_ct_607p_k0.975_r5 ff_cold cm,sp "coil side, halves 607.5 pH, k 0.975, about 5 ohm and 4 pF" \
  $passives "$(at_coil "$(centre_tap 607.5p 0.975 0 40u 52u)")"

# x1 centre tap, series resonant: halves with Q 12 at 28 GHz, 1.2 nH differential, and a tap
# capacitor that tunes the common-mode leakage near 45-50 GHz
candidate x1_stage_ctq_k0.8_r10_c371 $all cm,sp "stage side, halves 333 pH with 4.9 ohm, k 0.8 (67 pH common mode), about 10 ohm and 371 fF" \
  $core "$(at_stage "$(centre_tap 333p 0.8 4.9 20u 15.7u)")"
candidate x1_stage_ctq_k0.8_r5_c371 $all cm,sp "as above with about 5 ohm" $core "$(at_stage "$(centre_tap 333p 0.8 4.9 40u 15.7u)")"
candidate x1_stage_ctq_k0.8_r20_c371 ff_cold cm "as above with about 20 ohm" $core "$(at_stage "$(centre_tap 333p 0.8 4.9 10u 15.7u)")"
candidate x1_stage_ctq_k0.8_r5_c295 ff_cold cm "as above with about 5 ohm and 295 fF" $core "$(at_stage "$(centre_tap 333p 0.8 4.9 40u 14u)")"
candidate x1_stage_ctq_k0.8_r5_c460 ff_cold cm "as above with about 5 ohm and 460 fF" $core "$(at_stage "$(centre_tap 333p 0.8 4.9 40u 17.5u)")"
candidate x1_stage_ctq_k0.7_r10_c192 $all cm,sp "stage side, halves 353 pH with 5.2 ohm, k 0.7 (106 pH common mode), about 10 ohm and 192 fF" \
  $core "$(at_stage "$(centre_tap 353p 0.7 5.2 20u 11.3u)")"
candidate x1_stage_ctq_k0.7_r10_c235 ff_cold cm "as above with 235 fF" $core "$(at_stage "$(centre_tap 353p 0.7 5.2 20u 12.5u)")"
candidate x1_stage_ctq_k0.6_r10_c166 ff_cold cm "stage side, halves 375 pH with 5.5 ohm, k 0.6 (150 pH common mode), about 10 ohm and 166 fF" \
  $core "$(at_stage "$(centre_tap 375p 0.6 5.5 20u 10.5u)")"

# The same networks at the middle of the x1 strap
candidate x1_strap_rc_10 ff_cold cm,sp "about 10 ohm and 4 pF from each x1 to ground, 14 pH from the stage side" \
  $core "$(at_strap "$(rc_to_ground 20u)")"
for pair in 371:15.7u 295:14u 235:12.5u; do
  femtofarads=${pair%:*} side=${pair#*:}
  candidate "x1_strap_ctq_k0.8_r10_c$femtofarads" $all cm,sp "the series-resonant tap with k 0.8, about 10 ohm and $femtofarads fF, 14 pH from the stage side" \
    $core "$(at_strap "$(centre_tap 333p 0.8 4.9 20u $side)")"
done

# RUNS
run_candidate() {
  local name=$1 copy="$work/$1"
  local corners benches
  { read -r corners; read -r benches; } < "$work/$name.plan"
  copy_project "$copy"
  if [ "$name" != designed ]; then
    grep -qE "$network" "$copy/$passives" || { echo "error: no x1 damping network to remove"; return 1; }
    sed -i -E "/$network/d" "$copy/$passives"
  fi
  while IFS=$'\t' read -r file expression; do
    local before
    before=$(md5sum < "$copy/$file")
    sed -i -E "$expression" "$copy/$file"
    [ "$(md5sum < "$copy/$file")" != "$before" ] || { echo "error: '$expression' changes nothing in $file"; return 1; }
  done < "$work/$name.edits"
  for bench in ${benches//,/ }; do
    (cd "$copy" && signoff sim signoff/alyribbonamp.toml "$bench" --corner "$corners" -j 1)
  done
}

# Two copies at once, one core each
for name in "${names[@]}"; do
  run_candidate "$name" > "$work/$name.log" 2>&1 &
  while [ "$(jobs -rp | wc -l)" -ge 2 ]; do wait -n; done
done
wait

# RECORD
status=0
{
  echo "# made by: make $record, which runs benches/cm_candidates.sh: signoff sim signoff/alyribbonamp.toml cm"
  echo "# (and sp where listed) in one copy of the project a candidate, each with the x1 damping network"
  echo "# (xcda, xcdb, xrdamp) removed from ribbon_coils except the copy named designed; rc_stage extracted"
  echo "# (capacitance only), the other blocks schematic. Resistances are the rppd's nominal, about 200 ohm um"
  echo "# over its width at l 0.5 um. The sed expressions are applied to the named file of each copy."
  for name in "${names[@]}"; do
    { read -r corners; read -r benches; read -r description; } < "$work/$name.plan"
    echo "## $name: $description"
    sed 's/^/# edit: /' "$work/$name.edits"
    grep -E "^error" "$work/$name.log" && status=1
    for bench in ${benches//,/ }; do
      for corner in ${corners//,/ }; do
        run="$work/$name/build/signoff/alyribbonamp.sim.$bench/spec/$bench/$corner"
        values=$(cat "$run/run.log" "$run/post.log" 2>/dev/null | grep -E "^($figures) = " | tr '\n' ' ')
        if [ -z "$values" ]; then
          values="no figure: $(grep -m 1 -E "^$bench $corner:" "$work/$name.log" || echo "the run left no log")"
          status=1
        fi
        echo "$bench $corner: $values"
      done
    done
  done
} > "$root/$record.tmp"
mv "$root/$record.tmp" "$root/$record"
exit $status

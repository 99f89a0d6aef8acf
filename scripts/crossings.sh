#!/bin/bash
# Crossings of the specification's ranges, and the power-up and light-step runs
set -euo pipefail

cd "$(dirname "$0")/.."
SIGNOFF=${SIGNOFF:-signoff}
CORES=${CORES:-4}
CONFIG=build/cx/crossings.toml
LOGS=build/cx/logs
BENCHES="amp_loop ota buffer_loop offset_dac startup comparator supply"

# name, corner and --at of each crossing
CROSSINGS="
ss ss -
ss_198 ss vdd=1.98
ff_162 ff vdd=1.62
ss_lowpass ss_lowpass -
ff_highpass ff_highpass -
"

# name and --at of each recovery case, in the order they start
# The slowest cases of earlier runs and the small steps go first, so a run cut short
# still has the waits and the shifts.
CASES="
powerup powerup=1
500n_20n ilight=500n,istep=20n
20n_19n ilight=20n,istep=19n
20n_21n ilight=20n,istep=21n
20n_500n ilight=20n,istep=500n
40n_20n ilight=40n,istep=20n
"

# configuration
# The locked corners tie res and cap to the process, so the two mixed crossings
# get corners of their own here, beside the locked file and never in it.
write_config() {
  mkdir -p build/cx "$LOGS"
  cat > "$CONFIG" <<'TOML'
include = "signoff/pewphasepixel.toml"

[[corner]]
name = "ss_lowpass"
process = "ss"
vdd = 1.62
temp = 0
res = "low"
cap = "low"
params = {vref = 0.6}

[[corner]]
name = "ff_highpass"
process = "ff"
vdd = 1.98
temp = 70
res = "high"
cap = "high"
params = {vref = 0.6}

[[bench]]
name = "recovery"
deck = "benches/recovery.sp"
minutes = 150
TOML
  "$SIGNOFF" validate "$CONFIG"
}

# one signoff sim, its printout kept in the log folder
# Each run gets one core and its own output folder, so CORES of them can run at once.
simulate() {
  local name=$1 corner=$2 at=$3
  shift 3
  local options=(--samples 0 -j 1 --corner "$corner" --out "build/signoff/cx_$name")
  if [ "$at" != - ]; then
    local setting
    for setting in ${at//,/ }; do
      options+=(--at "$setting")
    done
  fi
  echo "$SIGNOFF sim $CONFIG $* ${options[*]}" > "$LOGS/$name.txt"
  "$SIGNOFF" sim "$CONFIG" "$@" "${options[@]}" >> "$LOGS/$name.txt" 2>&1
}

# runs at most CORES jobs at once, and fails if any of them failed
failed=0
throttle() {
  while [ "$(jobs -rp | wc -l)" -ge "$CORES" ]; do
    wait -n || failed=1
  done
}
drain() {
  while [ "$(jobs -rp | wc -l)" -gt 0 ]; do
    wait -n || failed=1
  done
}

blocks() {
  local name corner at
  while read -r name corner at; do
    [ -n "$name" ] || continue
    throttle
    simulate "$name" "$corner" "$at" $BENCHES &
  done <<< "$CROSSINGS"
  drain
}

# crossing whose amp_loop printed the lowest high-pass corner
lowest_corner() {
  local name corner at hz
  while read -r name corner at; do
    [ -n "$name" ] || continue
    hz=$(grep -o 'hp_corner_hz=[^,]*' "$LOGS/$name.txt" | head -n 1 | cut -d= -f2 || true)
    [ -n "$hz" ] && echo "$hz $name $corner $at"
  done <<< "$CROSSINGS" | sort -g | head -n 1 || true
}

# power-up and light steps at ss and at the lowest high-pass corner
recovery() {
  local lowest hz name corner at case settings places place all
  lowest=$(lowest_corner)
  if [ -z "$lowest" ]; then
    echo "no amp_loop result in $LOGS; run the blocks first" >&2
    exit 1
  fi
  read -r hz name corner at <<< "$lowest"
  echo "lowest high-pass corner: $hz Hz at $name"
  places="ss ss -"
  [ "$name" = ss ] || places="$places
$name $corner $at"
  while read -r case settings; do
    [ -n "$case" ] || continue
    while read -r place corner at; do
      all=$settings
      if [ "$at" != - ]; then
        all="$all,$at"
      fi
      throttle
      simulate "rec_${place}_$case" "$corner" "$all" recovery &
    done <<< "$places"
  done <<< "$CASES"
  drain
}

write_config
case "${1:-all}" in
  config) ;;
  blocks) blocks ;;
  recovery) recovery ;;
  all) blocks; recovery ;;
  *) echo "usage: $0 [config|blocks|recovery|all]" >&2; exit 2 ;;
esac
grep -h -e '^row ' -e 'recovery' "$LOGS"/*.txt || true
exit "$failed"

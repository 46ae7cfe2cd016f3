#!/usr/bin/env bash
# ============================================================================
# crossings.sh  Shortest benches at the crossings of the ranges
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/crossings
rm -rf "$out"
mkdir -p "$out"

# crossing name, corner, settings for --at
crossings=(
  "slow_cold        slow_cold         -"
  "fast_hot_1v62    fast_hot          vdd=1.62"
  "slow_hot_1v98    slow_cold         vdd=1.98,temp=125"
  "ss_rc_low_cold   slow_cold_rc_low  -"
  "ss_rc_low_1v98   slow_cold_rc_low  vdd=1.98"
  "ff_rc_high_hot   fast_hot_rc_high  -"
  "ff_rc_high_1v98  fast_hot_rc_high  vdd=1.98"
)
benches=${BENCHES:-"core macro tc psrr wake idd tmux stab_core stab_buffer"}

run_one() {
  local name=$1 corner=$2 at=$3 bench=$4
  local folder=$out/$name.$bench
  local args=(--corner "$corner" --out "$folder" --samples 0 -j 1)
  if [ "$at" != "-" ]; then
    local setting
    for setting in ${at//,/ }; do
      args+=(--at "$setting")
    done
  fi
  {
    echo "== $name $bench (signoff sim crossings/sokvar_crossings.toml $bench ${args[*]})"
    signoff sim crossings/sokvar_crossings.toml "$bench" "${args[@]}" 2>&1 |
      grep -E "^($bench |row )" || echo "no figure printed"
  } > "$folder.txt"
}
export -f run_one
export out

for crossing in "${crossings[@]}"; do
  for bench in $benches; do
    echo "$crossing $bench"
  done
done | xargs -P "${JOBS:-4}" -L 1 bash -c 'run_one "$@"' _

cat "$out"/*.txt > "$out/summary.txt"
python3 tools/crossings_table.py "$out" > "$out/table.md"
echo "figures of every crossing in $out/summary.txt, table in $out/table.md"

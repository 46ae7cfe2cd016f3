#!/usr/bin/env bash
# ============================================================================
# tester_check.sh  Tester procedure on the macro's own pad readings
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out=${OUT:-build/tester_check}
jobs=${JOBS:-2}
rm -rf "$out"
mkdir -p "$out"

run() {
  local name=$1
  shift
  echo "== signoff sim $* -j $jobs --out $out/$name"
  signoff sim "$@" -j "$jobs" --out "$out/$name" > "$out/$name.log" 2>&1 ||
    { echo "signoff sim failed, see $out/$name.log"; exit 1; }
}

# Both insertions, at every corner and over 30 samples at typical
for temp in -40 125; do
  run "readings_corners_$temp" tester/sokvar_tester.toml readings \
    --corner typical,slow_cold,fast_hot --samples 0 --at "temp=$temp"
  run "readings_samples_$temp" tester/sokvar_tester.toml readings \
    --corner typical --samples 30 --at "temp=$temp"
done

# Box TC of the same dies, and their whole sweeps for the same-die check
run tc_corners signoff/sokvar.toml tc --corner typical,slow_cold,fast_hot --samples 0
run tc_samples signoff/sokvar.toml tc --corner typical --samples 30
run sweep_samples tester/sokvar_tester.toml sweep --corner typical --samples 30

python3 tools/tester_check.py "$out" | tee "$out/summary.md"

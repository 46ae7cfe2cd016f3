#!/usr/bin/env bash
# ============================================================================
# trim300.sh  Production trim flow through the pad, 300 dies
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/trim300
jobs=${JOBS:-2}
samples=${SAMPLES:-300}
view=${VIEW-}
rm -rf "$out"
mkdir -p "$out"

# signoff sim exits non-zero when a row of the bench is missed or a die
# prints nothing, which is a result here. The steps below list such dies.
sim() {
  local name=$1
  shift
  echo "== signoff sim $* --samples $samples -j $jobs $view --out $out/$name"
  signoff sim "$@" --samples "$samples" -j "$jobs" $view --out "$out/$name" \
    > "$out/$name.log" 2>&1 || echo "signoff sim exited non-zero, see $out/$name.log"
}

# Pad readings of both insertions at code 0
for temp in -40 125; do
  sim "readings_$temp" tester/sokvar_tester.toml readings --corner typical --at "temp=$temp"
done

# Tester codes, then every die swept at its own code
python3 tools/trim300.py codes "$out" --samples "$samples"
sim trimmed tester/sokvar_tester.toml trimmed --corner typical

python3 tools/trim300.py summary "$out" --samples "$samples" | tee "$out/summary.md"

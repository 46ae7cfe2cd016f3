#!/usr/bin/env bash
# ============================================================================
# mismatch300.sh  VREF and EA offset over 300 samples, die TC
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-4}

# signoff sim exits non-zero when a row of the bench is missed, which is a
# result here. The summaries below read every sample folder and list the
# samples that printed no figure.
sim() {
  local log=$1
  shift
  signoff sim "$@" -j "$jobs" | tee "$log" ||
    echo "signoff sim exited non-zero, see $log"
}

sim build/mismatch300.log signoff/sokvar.toml mismatch --corner typical \
  --samples 300 --out build/mismatch300
echo "VREF over 300 samples at typical (mV), window 1140 to 1260:"
python3 tools/samples.py build/mismatch300/spec/mismatch vref_mv --low 1140 --high 1260
echo "EA input offset over the same samples (mV):"
python3 tools/samples.py build/mismatch300/spec/mismatch ea_offset_mv

sim build/tc30.log signoff/sokvar.toml tc --corner typical --samples 30 \
  --out build/tc30
echo "Die TC over 30 samples at typical (ppm/C), against 15:"
python3 tools/samples.py build/tc30/spec/tc tc_ppm --high 15

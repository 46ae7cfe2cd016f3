#!/usr/bin/env bash
# ============================================================================
# mismatch300.sh  VREF over 300 samples and die TC over 30
# ============================================================================
set -euo pipefail
cd "$(dirname "$0")/.."
jobs=${JOBS:-4}

signoff sim signoff/sokvar.toml mismatch --corner typical --samples 300 \
  -j "$jobs" --out build/mismatch300 | tee build/mismatch300.log
echo "VREF over 300 samples at typical (mV), window 1140 to 1260:"
python3 tools/samples.py build/mismatch300/spec/mismatch vref_mv --low 1140 --high 1260
echo "EA input offset over the same samples (mV):"
python3 tools/samples.py build/mismatch300/spec/mismatch ea_offset_mv

signoff sim signoff/sokvar.toml tc --corner typical --samples 30 \
  -j "$jobs" --out build/tc30 | tee build/tc30.log
echo "Die TC over 30 samples at typical (ppm/C), against 15:"
python3 tools/samples.py build/tc30/spec/tc tc_ppm --high 15

#!/usr/bin/env bash
# ============================================================================
# ncorr_sweep.sh  Ncorr size, gate node and R2 tilt sweep at typical
# ============================================================================
# The sweep itself is tools/ncorr_sweep.py; JOBS sets the parallel runs.
exec python3 "$(dirname "$0")/ncorr_sweep.py" "$@"

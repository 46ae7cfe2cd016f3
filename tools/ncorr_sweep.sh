#!/usr/bin/env bash
# ============================================================================
# ncorr_sweep.sh  Sweep of Ncorr's length and gate node at typical
# ============================================================================
# Each point is a copy of the project in build/ncorr/ with Ncorr replaced by
# a stack of W=0.5 L=20 devices on the given gate, and P3's width (which sets
# the tilt) stepped over a grid. The tc bench prints tc_ppm and the vref range
# of each copy; pick the best tilt of each point by reading the lines.
set -euo pipefail
cd "$(dirname "$0")/.."
out=build/ncorr
mkdir -p "$out"

points=${POINTS:-"0:va 1:va 2:va 3:va 4:va 2:vbe 2:r2_25"}
widths=${WIDTHS:-"29.0 29.2 29.4 29.6 29.8 30.0 30.2 30.4"}

run_point() {
  local stack=$1 gate=$2 width=$3
  local dir=$out/s${stack}_${gate}_w${width}
  rm -rf "$dir"
  mkdir -p "$dir"
  cp -r spice benches signoff "$dir"/

  # Ncorr stack and P3 width
  local core=$dir/spice/sokvar_core.spice
  sed -i '/^XNc[0-9]/d' "$core"
  local lines="" from=ve2 to
  for ((k = 0; k < stack; k++)); do
    to=nc_$((k + 1))
    [ $((k + 1)) -eq "$stack" ] && to=vss
    lines+="XNc$k $from $gate $to vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6\n"
    from=$to
  done
  sed -i "s/^\(Ccw_gl .*\)$/${lines}\1/" "$core"
  sed -i "s/^XP3 vbg gl vdd vdd sky130_fd_pr__pfet_01v8 W=[0-9.]*/XP3 vbg gl vdd vdd sky130_fd_pr__pfet_01v8 W=$width/" "$core"

  local result
  result=$(cd "$dir" && signoff sim signoff/sokvar.toml tc --corner typical 2>&1 | grep '^tc typical' || echo "no result")
  echo "stack=$stack gate=$gate p3w=$width $result"
}

export -f run_point
export out
for point in $points; do
  for width in $widths; do
    echo "${point%%:*} ${point##*:} $width"
  done
done | xargs -P "${JOBS:-3}" -L 1 bash -c 'run_point "$@"' _ | sort -V

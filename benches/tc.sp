* ============================================================================
* tc.sp  Temperature coefficient, box method
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, set from a transient by start.ctl
* ----------------------------------------------------------------------------
.include $ROOT/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include $ROOT/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 gl gl vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
source $ROOT/benches/start.ctl

* Operating points and sweeps need a tighter tolerance than the start-up:
* at reltol 1e-3 the temperature sweep scatters by 0.5 mV.
option reltol=1e-5

* The divider tap closes a positive loop through Ncorr. Before Ncorr had its
* source unit, 50 iterations a point (the default) let the fast_hot sweep
* fall into a wrong state, so the limit is raised for margin.
option itl2=200

* ----------------------------------------------------------------------------
* Sweep, with the operating point checked at every temperature
* ----------------------------------------------------------------------------
dc temp -40 125 5
wrdata tc_curve.txt vref
let window_vbg  = vbg
let window_vref = vref
let window_core = (vb - ve2)/18.2e3
source $ROOT/benches/measure/window.ctl
let box_in   = vref
let box_span = 165
source $ROOT/benches/measure/box.ctl
if (window_ok = 1) & (box_points = 34)
  echo "tc_ppm = $&box_ppm"
  echo "vref_max_v = $&box_max"
  echo "vref_min_v = $&box_min"
else
  echo "operating point outside its window at some temperature: no figure printed"
end
.endc
.end

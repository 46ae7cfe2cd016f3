* ============================================================================
* sweep.sp  vref, vbe and ve2 over temperature
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, set from a transient by start.ctl
* ----------------------------------------------------------------------------
.include $ROOT/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
* Same circuit as the tc bench, so a mismatch sample draws the same die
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
option reltol=1e-5

* The divider tap closes a positive loop through Ncorr. Before Ncorr had its
* source unit, 50 iterations a point (the default) let the fast_hot sweep
* fall into a wrong state, so the limit is raised for margin.
option itl2=200

* ----------------------------------------------------------------------------
* Sweep, with the operating point checked at every temperature
* ----------------------------------------------------------------------------
dc temp -40 125 5
let window_vbg  = vbg
let window_vref = vref
let window_core = (vb - ve2)/18.2e3
source $ROOT/benches/measure/window.ctl
let box_in   = vref
let box_span = 165
source $ROOT/benches/measure/box.ctl

* the scale, temp-sweep, can't be named in an expression
let sweep_temp = -40 + 5*vector(length(vref))
let sweep_vref = vref
let sweep_vbe  = v(xdut.vbe)
let sweep_ve2  = ve2
let sweep_points = length(sweep_temp)

* A die outside the window is printed too, flagged, since the tester reads it
if (box_points = 34) & (sweep_points = 34)
  let k = 0
  while k lt sweep_points
    let temp_c = sweep_temp[k]
    let vref_v = sweep_vref[k]
    let vbe_v  = sweep_vbe[k]
    let ve2_v  = sweep_ve2[k]
    print temp_c
    print vref_v
    print vbe_v
    print ve2_v
    let k = k + 1
  end
  let in_window = window_ok
  print in_window
  if window_ok = 1
    let tc_ppm = box_ppm
    print tc_ppm
  else
    echo "operating point outside its window at some temperature: no tc_ppm printed"
  end
else
  echo "sweep incomplete: no figure printed"
end
.endc
.end

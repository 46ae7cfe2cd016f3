* ============================================================================
* tc.sp  Temperature coefficient, box method
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, overwritten from the transient below
* ----------------------------------------------------------------------------
.param start_gl=0 start_va=0 start_vb=0 start_vbg=0 start_vref=0 start_nbias=0
+      start_pbias=0
.nodeset v(gl)={start_gl}
.nodeset v(va)={start_va}
.nodeset v(vb)={start_vb}
.nodeset v(vbg)={start_vbg}
.nodeset v(vref)={start_vref}
.nodeset v(nbias)={start_nbias}
.nodeset v(pbias)={start_pbias}

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest gl gl vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(gl) v(va) v(vb) v(vbg)
+    v(vref) v(nbias) v(pbias)
tran 50n 50u

* start the operating point from the settled transient
let last = length(v(vref)) - 1
let s_gl    = v(gl)[last]
let s_va    = v(va)[last]
let s_vb    = v(vb)[last]
let s_vbg   = v(vbg)[last]
let s_vref  = v(vref)[last]
let s_nbias = v(nbias)[last]
let s_pbias = v(pbias)[last]
alterparam start_gl    = $&s_gl
alterparam start_va    = $&s_va
alterparam start_vb    = $&s_vb
alterparam start_vbg   = $&s_vbg
alterparam start_vref  = $&s_vref
alterparam start_nbias = $&s_nbias
alterparam start_pbias = $&s_pbias
reset

* Operating points and sweeps need a tighter tolerance than the start-up:
* at reltol 1e-3 the temperature sweep scatters by 0.5 mV.
option reltol=1e-5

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
if (window_ok = 1) & (box_points = 34)
  echo "tc_ppm = $&box_ppm"
  echo "vref_max_v = $&box_max"
  echo "vref_min_v = $&box_min"
else
  echo "operating point outside its window at some temperature: no figure printed"
end
.endc
.end

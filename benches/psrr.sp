* ============================================================================
* psrr.sp  Supply rejection at 1 kHz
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
Vsup  sup  0 dc {vdd} ac 1 pwl(0 0 20u {vdd})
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
* Operating point used by the ac run
* ----------------------------------------------------------------------------
op
let window_vbg  = v(vbg)
let window_vref = v(vref)
let window_core = (v(vb) - v(ve2))/18.2e3
let tail_vsd    = v(vdd) - v(xdut.xea.cs)
echo "op: vbg $&window_vbg V, vref $&window_vref V, core $&window_core A, tail VSD $&tail_vsd V"
source $ROOT/benches/measure/window.ctl
set op_ok = $&window_ok
set vref_op_v = $&window_vref
set tail_vsd_v = $&tail_vsd

ac dec 20 10 10meg
let psrr = db(v(vdd)/v(vref))
let gate = mag(v(gl)/v(vdd))
meas ac psrr_1k find psrr at=1k
meas ac gate_1k find gate at=1k

if $op_ok = 1
  echo "psrr_db = $&psrr_1k"
  echo "vref_op_v = $vref_op_v"
  echo "gate_ripple = $&gate_1k"
  echo "tail_vsd_v = $tail_vsd_v"
else
  echo "operating point outside its window: no figure printed"
end
.endc
.end

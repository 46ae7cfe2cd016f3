* ============================================================================
* stab_buffer.sp  Buffer loop gain in unity gain, 2 pF
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, overwritten from the transient below
* ----------------------------------------------------------------------------
.param pad_on=0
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
* code 0 (vref) on the pad when pad_on = 1
Vten  ten  0 {pad_on*vdd}
Rten  ten  tmux_en   1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k

* ----------------------------------------------------------------------------
* Loop probe between the buffer output and its inverting input
* ----------------------------------------------------------------------------
* Vprobe and Iprobe give the voltage and current loop gains (Middlebrook),
* with the DC loop closed through Vprobe.
Vprobe vfb vref dc 0 ac 1
Iprobe 0   vref dc 0 ac 0
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest gl gl vfb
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

* ----------------------------------------------------------------------------
* Loop gain with the mux off, then with vref on the pad
* ----------------------------------------------------------------------------
foreach pad 0 1
  alterparam pad_on = $pad
  reset
  option reltol=1e-5
  op
  let window_vbg  = v(vbg)
  let window_vref = v(vref)
  let window_core = (v(vb) - v(ve2))/18.2e3
  echo "op (pad $pad): vbg $&window_vbg V, vref $&window_vref V, core $&window_core A"
  source $ROOT/benches/measure/window.ctl
  set op_ok = $&window_ok

  alter vprobe acmag=1
  alter iprobe acmag=0
  ac dec 40 100 1g
  let loop_vinj = v(vfb)
  let loop_vret = v(vref)
  set loop_tv_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 100 1g
  let loop_iprobe = i(vprobe)
  source $ROOT/benches/measure/loop.ctl
  echo "loop (pad $pad): dc gain $&loop_dc_db dB, ugf $&loop_ugf Hz, pm $&loop_pm deg"
  if $op_ok = 1
    echo "pm_deg = $&loop_pm"
    echo "ugf_hz = $&loop_ugf"
  else
    echo "operating point outside its window: no figure printed"
  end
end
.endc
.end

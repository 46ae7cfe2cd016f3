* ============================================================================
* stab_core.sp  Core loop gain, broken at the gate line
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, set from a transient by start.ctl
* ----------------------------------------------------------------------------
.param pad_on=0
.include $ROOT/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
* code 2 (ve2) on the pad when pad_on = 1
Vten  ten  0 {pad_on*vdd}
Rten  ten  tmux_en   1k
Vts1  ts1  0 {pad_on*vdd}
Rts1  ts1  tmux_sel1 1k
Rts0  tmux_sel0 0 1k
.include $ROOT/benches/trim_pins.inc

* ----------------------------------------------------------------------------
* Loop probe between the EA output and the gate line
* ----------------------------------------------------------------------------
* Vprobe and Iprobe give the voltage and current loop gains (Middlebrook),
* with the DC loop closed through Vprobe.
Vprobe gl gl_ea dc 0 ac 1
Iprobe 0  gl_ea dc 0 ac 0
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 gl gl_ea vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
source $ROOT/benches/start.ctl

* ----------------------------------------------------------------------------
* Loop gain with the mux off, then with ve2 on the pad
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
  ac dec 40 10 100meg
  let loop_vinj = v(gl)
  let loop_vret = v(gl_ea)
  set loop_tv_plot = $curplot
  alter vprobe acmag=0
  alter iprobe acmag=1
  ac dec 40 10 100meg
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

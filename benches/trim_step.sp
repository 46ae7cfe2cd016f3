* ============================================================================
* trim_step.sp  VREF at every trim code, 27 C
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

* ----------------------------------------------------------------------------
* Every code from -16 to 15 at 27 C
* ----------------------------------------------------------------------------
* The corner's own temperature is in the header, so each point is a DC sweep
* of one temperature. alterparam and reset keep the die's mismatch, but reset
* drops the options, which are set again for every code: at the default
* reltol, VREF scattered by up to 0.33 mV about its input. Each dc opens a new
* plot, so the levels are kept in lists of variables, in mV above 1 V and uA,
* since a variable holds six digits.
save vref vbg vb ve2
set step_vref = ( )
set step_vbg  = ( )
set step_core = ( )
foreach step_code -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1
+                 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $step_code
  reset
  option reltol=1e-5
  option itl2=200
  dc temp 27 27 1
  let step_now  = (mean(vref) - 1)*1e3
  let step_gap  = (mean(vbg) - 1)*1e3
  let step_amps = mean((vb - ve2)/18.2e3)*1e6
  set step_vref = ( $step_vref $&step_now )
  set step_vbg  = ( $step_vbg $&step_gap )
  set step_core = ( $step_core $&step_amps )
  echo "code $step_code: vref 1 V + $&step_now mV"
end

* ----------------------------------------------------------------------------
* Window at every code, then the staircase
* ----------------------------------------------------------------------------
compose step_levels values $step_vref
compose step_gaps   values $step_vbg
compose step_cores  values $step_core
let window_vbg  = 1 + step_gaps*1e-3
let window_vref = 1 + step_levels*1e-3
let window_core = step_cores*1e-6
source $ROOT/benches/measure/window.ctl
let staircase_in = 1 + step_levels*1e-3
source $ROOT/benches/measure/staircase.ctl
if window_ok = 1
  echo "lsb_mv = $&staircase_lsb_mv"
  echo "step_mv = $&staircase_step_mv"
  echo "dnl_lsb = $&staircase_dnl_lsb"
else
  echo "operating point outside its window at some code: no figure printed"
end
.endc
.end

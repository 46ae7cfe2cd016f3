* ============================================================================
* psrr.sp  Supply rejection at 1 kHz
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Start-up guesses, set from a transient by start.ctl
* ----------------------------------------------------------------------------
.include $ROOT/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} ac 1 pwl(0 0 20u {vdd})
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
wrdata psrr_curve.txt psrr
meas ac psrr_1k find psrr at=1k
meas ac psrr_10k find psrr at=10k
meas ac psrr_100k find psrr at=100k
meas ac psrr_1meg find psrr at=1meg
meas ac gate_1k find gate at=1k

* ----------------------------------------------------------------------------
* Where the ripple comes from, at 1 kHz
* ----------------------------------------------------------------------------
* The core multiplies the EA's input ripple (vb - va) by about R2/R1, and the
* buffer adds its own (vref - vbg). Printed for reading, not judged.
let ripple_vbg    = mag(v(vbg)/v(vdd))
let ripple_input  = mag((v(vb) - v(va))/v(vdd))
let ripple_buffer = mag((v(vref) - v(vbg))/v(vdd))
meas ac vbg_1k    find ripple_vbg    at=1k
meas ac input_1k  find ripple_input  at=1k
meas ac buffer_1k find ripple_buffer at=1k
echo "ripple at 1 kHz: vbg $&vbg_1k, vb - va $&input_1k, vref - vbg $&buffer_1k V/V"

if $op_ok = 1
  echo "psrr_db = $&psrr_1k"
  echo "psrr_10k_db = $&psrr_10k"
  echo "psrr_100k_db = $&psrr_100k"
  echo "psrr_1m_db = $&psrr_1meg"
  echo "vref_op_v = $vref_op_v"
  echo "gate_ripple = $&gate_1k"
  echo "tail_vsd_v = $tail_vsd_v"
else
  echo "operating point outside its window: no figure printed"
end
.endc
.end

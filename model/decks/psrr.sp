* ============================================================================
* psrr.sp  Macro supply ripple to vref
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sokvar.spice
.include @ROOT@/benches/start.inc

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} ac 1 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include @ROOT@/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 gl gl vref
+     va vb vbg ve2 nbias pbias sokvar_open
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
source @ROOT@/benches/start.ctl
option reltol=1e-5

* ----------------------------------------------------------------------------
* Operating point, then the ripple from vdd to vref
* ----------------------------------------------------------------------------
op
let window_vbg  = v(vbg)
let window_vref = v(vref)
let window_core = (v(vb) - v(ve2))/18.2e3
source @ROOT@/benches/measure/window.ctl
set op_ok = $&window_ok

ac dec 20 10 10meg
let ripple = v(vref)/v(vdd)
if $op_ok = 1
  set wr_singlescale
  set wr_vecnames
  wrdata psrr.txt ripple
else
  echo "Error: psrr.sp: operating point outside its window"
end
.endc
.end

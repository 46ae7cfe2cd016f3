* ============================================================================
* wake.sp  Macro wake from power-down into 2 pF
* ============================================================================
.include @HEADER@
.include @NETLIST@
.include @ROOT@/spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
* pd high from 40 us to 60 us, released with a 2 ns edge
Vpd   pdx  0 pwl(0 0 40u 0 40.002u {vdd} 60u {vdd} 60.002u 0)
Rpd   pdx  pd 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include @ROOT@/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(xdut.vbg) v(xdut.vb) v(xdut.ve2)
tran 10n 100u 0 10n

* ----------------------------------------------------------------------------
* Last excursion beyond 0.5 % of the settled value
* ----------------------------------------------------------------------------
meas tran vfinal avg v(vref) from=95u to=100u
meas tran vbg_final find v(xdut.vbg) at=100u
meas tran vpd find v(vref) at=59.9u
let core = (v(xdut.vb) - v(xdut.ve2))/18.2e3
meas tran core_final find core at=100u
let settle_in    = v(vref)
let settle_final = vfinal
let settle_band  = 0.005
let settle_edges = 60.001u
let settle_ends  = 100u
source @ROOT@/benches/measure/settle.ctl
let t_wake_us = settle_worst*1e6

let window_vbg  = vbg_final
let window_vref = vfinal
let window_core = core_final
source @ROOT@/benches/measure/window.ctl
if (window_ok = 1) & (vpd lt 0.05)
  echo "t_wake_us = $&t_wake_us"
else
  echo "Error: wake.sp: not woken to its window, or vref not low in power-down"
end
.endc
.end

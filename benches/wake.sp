* ============================================================================
* wake.sp  Wake from power-down into 2 pF
* ============================================================================
.include ../spice/sokvar.spice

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
.include $ROOT/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(xdut.vbg) v(xdut.vb) v(xdut.ve2)
tran 10n 100u 0 10n
wrdata wake_wave.txt v(vref) v(xdut.vbg)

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
source $ROOT/benches/measure/settle.ctl
let t_wake_us = settle_worst*1e6

* ----------------------------------------------------------------------------
* Peak and largest fall after release, vref and vbg
* ----------------------------------------------------------------------------
let excursion_from = 60u
let excursion_to   = 100u
let excursion_in    = v(vref)
let excursion_final = vfinal
source $ROOT/benches/measure/excursion.ctl
let vref_peak_v        = excursion_peak
let wake_overshoot_pct = excursion_over
let wake_fall_pct      = excursion_fall
let excursion_in    = v(xdut.vbg)
let excursion_final = vbg_final
source $ROOT/benches/measure/excursion.ctl
let vbg_peak_v        = excursion_peak
let vbg_overshoot_pct = excursion_over
let vbg_fall_pct      = excursion_fall

echo "settled: vref $&vfinal V, vbg $&vbg_final V, core $&core_final A, vref in pd $&vpd V"
let window_vbg  = vbg_final
let window_vref = vfinal
let window_core = core_final
source $ROOT/benches/measure/window.ctl
if (window_ok = 1) & (vpd lt 0.05)
  echo "t_wake_us = $&t_wake_us"
  echo "vref_peak_v = $&vref_peak_v"
  echo "wake_overshoot_pct = $&wake_overshoot_pct"
  echo "wake_fall_pct = $&wake_fall_pct"
  echo "vbg_peak_v = $&vbg_peak_v"
  echo "vbg_overshoot_pct = $&vbg_overshoot_pct"
  echo "vbg_fall_pct = $&vbg_fall_pct"
else
  echo "not woken to its window, or vref not low in power-down: no figure printed"
end
.endc
.end

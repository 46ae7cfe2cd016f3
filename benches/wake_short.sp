* ============================================================================
* wake_short.sp  Wake after a short power-down, into 2 pF
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
* The macro starts from a 5 us ramp with every pin low and runs for 30 us.
* pd is then high for tpd and released at 37 us; the power-down time is a
* parameter so that a row can set it (at = {tpd = [...]}).
.param tpd = 2u
Vsup  sup  0 pwl(0 0 5u {vdd})
Rsup  sup  vdd 1
* pd from a buffer on vdd, its input edges 100 ps
Vpdi  pdi  0 pwl(0 0 {37u-tpd} 0 {37u-tpd+100p} {vdd} 37u {vdd} 37.0001u 0)
Xbpd  pdi 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
.include $ROOT/benches/pins_low.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(xdut.vbg) v(pd) v(pdi) v(xdut.vb) v(xdut.ve2)
* 2.5 ns at most: at 10 ns this wake read 10.20 against 10.23 us on commit
* 3838cea, before the landing after the assist
* (slow_cold, 1.98 V, 2 us of power-down)
tran 2.5n 77u 0 2.5n
wrdata wake_short_wave.txt v(vref) v(xdut.vbg) v(pd)

* ----------------------------------------------------------------------------
* Last excursion beyond 0.5 % of the value 35 to 40 us after release
* ----------------------------------------------------------------------------
meas tran vfinal avg v(vref) from=72u to=77u
* vref as pd starts to rise
meas tran vrun find v(vref) when v(pdi)=0.5 rise=1
let settle_in    = v(vref)
let settle_final = vfinal
let settle_band  = 0.005
let settle_edges = 37u
let settle_ends  = 77u
source $ROOT/benches/measure/settle.ctl
let t_wake_us = settle_worst*1e6
meas tran vbg_final find v(xdut.vbg) at=77u
let core = (v(xdut.vb) - v(xdut.ve2))/18.2e3
meas tran core_final find core at=77u
echo "before pd: vref $&vrun V; settled: vref $&vfinal V, vbg $&vbg_final V, core $&core_final A"
let window_vbg  = vbg_final
let window_vref = vfinal
let window_core = core_final
source $ROOT/benches/measure/window.ctl
if (window_ok = 1) & (vrun gt 1.14) & (vrun lt 1.26)
  echo "t_wake_us = $&t_wake_us"
else
  echo "not running before pd, or not woken to its window: no figure printed"
end
.endc
.end

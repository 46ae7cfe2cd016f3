* ============================================================================
* idd.sp  Supply current running and in power-down
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
* pd high from 50 us on
Vpd   pdx  0 pwl(0 0 50u 0 50.002u {vdd})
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
save v(vref) v(xdut.vbg) v(xdut.vb) v(xdut.ve2) i(vsup)
tran 20n 150u 0 20n

* ----------------------------------------------------------------------------
* Settled windows, running and in power-down
* ----------------------------------------------------------------------------
meas tran i_run avg i(vsup) from=40u to=50u
meas tran i_pd  avg i(vsup) from=140u to=150u
meas tran vref_run find v(vref) at=50u
meas tran vbg_run  find v(xdut.vbg) at=50u
meas tran vref_pd  find v(vref) at=150u
let core = (v(xdut.vb) - v(xdut.ve2))/18.2e3
meas tran core_run find core at=50u
let idd_ua = -i_run*1e6
let ipd_na = -i_pd*1e9
let window_vbg  = vbg_run
let window_vref = vref_run
let window_core = core_run
source $ROOT/benches/measure/window.ctl
if window_ok = 1
  echo "idd_ua = $&idd_ua"
else
  echo "not running in its window: no idd_ua printed"
end
if vref_pd lt 0.05
  echo "ipd_na = $&ipd_na"
else
  echo "vref not low in power-down: no ipd_na printed"
end
.endc
.end

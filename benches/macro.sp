* ============================================================================
* macro.sp  Start-up from a supply ramp and from power-down
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply ramp and pins
* ----------------------------------------------------------------------------
Vsup  sup  0 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
* pd pulses of 0.2, 1 and 3 us during start-up, then a long one and release
Vpdp  pdp  0 pwl(0 0 8u 0 8.002u 1 8.2u 1 8.202u 0 14u 0 14.002u 1 15u 1 15.002u 0
+                21u 0 21.002u 1 24u 1 24.002u 0 50u 0 50.002u 1 60u 1 60.002u 0)
Bpd   pdx  0 v=v(sup)*v(pdp)
Rpd   pdx  pd 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include $ROOT/benches/trim_pins.inc

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(xdut.vbg) v(xdut.vb) v(xdut.ve2) i(vsup)
tran 20n 80u 0 20n

* ----------------------------------------------------------------------------
* Figures after the ramp and after the last release
* ----------------------------------------------------------------------------
let icore = (v(xdut.vb)-v(xdut.ve2))/18.2e3
meas tran vref_ramp find v(vref) at=48u
meas tran vbg_ramp  find v(xdut.vbg) at=48u
meas tran i1_ramp   find icore at=48u
meas tran vref_pd   find v(vref) at=79u
meas tran vbg_pd    find v(xdut.vbg) at=79u
meas tran i1_pd     find icore at=79u
meas tran idd       avg i(vsup) from=40u to=48u
let settle_in    = v(vref)
let settle_final = vref_ramp
let settle_band  = 0.005
compose settle_edges values 24.002e-6 60.002e-6
compose settle_ends  values 48e-6 80e-6
source $ROOT/benches/measure/settle.ctl
let t_start_us = settle_times[0]*1e6
let t_release_us = settle_times[1]*1e6

* ----------------------------------------------------------------------------
* Peak of the ramp start, vref and vbg
* ----------------------------------------------------------------------------
let excursion_from  = 0
let excursion_to    = 48u
let excursion_in    = v(vref)
let excursion_final = vref_ramp
source $ROOT/benches/measure/excursion.ctl
let vref_ramp_peak_v   = excursion_peak
let ramp_overshoot_pct = excursion_over
let excursion_in    = v(xdut.vbg)
let excursion_final = vbg_ramp
source $ROOT/benches/measure/excursion.ctl
let vbg_ramp_peak_v = excursion_peak

let idd_ua = -idd*1e6
let core_ua = i1_ramp*1e6
echo "vref_v = $&vref_ramp"
echo "vref_v = $&vref_pd"
echo "vbg_v = $&vbg_ramp"
echo "vbg_v = $&vbg_pd"
echo "core_ua = $&core_ua"
echo "idd_ua = $&idd_ua"
echo "t_start_us = $&t_start_us"
echo "t_release_us = $&t_release_us"
echo "vref_ramp_peak_v = $&vref_ramp_peak_v"
echo "vbg_ramp_peak_v = $&vbg_ramp_peak_v"
echo "ramp_overshoot_pct = $&ramp_overshoot_pct"
.endc
.end

* ============================================================================
* readings.sp  Pad readings of one tester insertion
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd   0 1k
* 16 us dwells from 50 us: codes 1, 2, 3, 0, then idle
Ven   enx  0 pwl(0 0 50u 0 50.002u {vdd} 114u {vdd} 114.002u 0)
Vs1   s1x  0 pwl(0 0 66u 0 66.002u {vdd} 98u {vdd} 98.002u 0)
Vs0   s0x  0 pwl(0 0 50u 0 50.002u {vdd} 66u {vdd} 66.002u 0 82u 0
+    82.002u {vdd} 98u {vdd} 98.002u 0)
Rten  enx  tmux_en   1k
Rts1  s1x  tmux_sel1 1k
Rts0  s0x  tmux_sel0 1k
.include $ROOT/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(atest) v(xdut.vbg) v(xdut.vb) v(xdut.ve2)
tran 10n 120u 0 10n

* ----------------------------------------------------------------------------
* Core running with the mux off
* ----------------------------------------------------------------------------
* A die outside the VREF window is read too, since its TC is what the tester
* estimates, so this is the mismatch bench's start-up test, not the window.
meas tran vbg_off avg v(xdut.vbg) from=40u to=50u
let core = (v(xdut.vb) - v(xdut.ve2))/18.2e3
meas tran core_off avg core from=40u to=50u
if (vbg_off ge 0.9) & (core_off ge 1.5e-6) & (core_off le 4.5e-6)
  set op_ok = 1
else
  set op_ok = 0
end

* ----------------------------------------------------------------------------
* Pad at the end of each dwell
* ----------------------------------------------------------------------------
* The tester reads the last microsecond of each dwell, as the tmux bench does
meas tran pad_vbe  avg v(atest) from=65u to=66u
meas tran pad_ve2  avg v(atest) from=81u to=82u
meas tran pad_vss  avg v(atest) from=97u to=98u
meas tran pad_vref avg v(atest) from=113u to=114u

if $op_ok = 1
  let vbe  = pad_vbe
  let ve2  = pad_ve2
  let vss  = pad_vss
  let vref = pad_vref
  print vbe ve2 vss vref
else
  echo "core not running: no figure printed"
end
.endc
.end

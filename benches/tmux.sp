* ============================================================================
* tmux.sp  Test pad reading of each node, 1 Gohm and 10 pF
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd   0 1k
* 16 us dwells from 50 us: idle 0 idle 1 idle 2 idle 3, then 0 1 2 3 0 2 1 3
* 2 0 3 1 0 (every ordered pair of codes) and idle again
Ven   enx  0 pwl(0 0 66u 0 66.002u {vdd} 82u {vdd} 82.002u 0 98u 0
+    98.002u {vdd} 114u {vdd} 114.002u 0 130u 0 130.002u {vdd} 146u {vdd}
+    146.002u 0 162u 0 162.002u {vdd} 386u {vdd} 386.002u 0)
Vs1   s1x  0 pwl(0 0 130u 0 130.002u {vdd} 146u {vdd} 146.002u 0 162u 0
+    162.002u {vdd} 178u {vdd} 178.002u 0 210u 0 210.002u {vdd} 242u {vdd}
+    242.002u 0 258u 0 258.002u {vdd} 274u {vdd} 274.002u 0 290u 0
+    290.002u {vdd} 322u {vdd} 322.002u 0 338u 0 338.002u {vdd} 354u {vdd}
+    354.002u 0)
Vs0   s0x  0 pwl(0 0 98u 0 98.002u {vdd} 114u {vdd} 114.002u 0 162u 0
+    162.002u {vdd} 178u {vdd} 178.002u 0 194u 0 194.002u {vdd} 210u {vdd}
+    210.002u 0 226u 0 226.002u {vdd} 242u {vdd} 242.002u 0 274u 0
+    274.002u {vdd} 306u {vdd} 306.002u 0 338u 0 338.002u {vdd} 370u {vdd}
+    370.002u 0)
Rten  enx  tmux_en   1k
Rts1  s1x  tmux_sel1 1k
Rts0  s0x  tmux_sel0 1k
.include $ROOT/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(atest) v(xdut.vbg) v(xdut.vb) v(xdut.ve2) v(xdut.xmacro.vbe)
tran 10n 402u 0 10n

* ----------------------------------------------------------------------------
* Nodes with the mux off
* ----------------------------------------------------------------------------
meas tran ref0 avg v(vref) from=40u to=50u
meas tran ref1 avg v(xdut.xmacro.vbe) from=40u to=50u
meas tran ref2 avg v(xdut.ve2) from=40u to=50u
meas tran vbg0 avg v(xdut.vbg) from=40u to=50u
let core = (v(xdut.vb) - v(xdut.ve2))/18.2e3
meas tran core0 avg core from=40u to=50u
echo "mux off: vref $&ref0 V, vbe $&ref1 V, ve2 $&ref2 V, vbg $&vbg0 V, core $&core0 A"
let window_vbg  = vbg0
let window_vref = ref0
let window_core = core0
source $ROOT/benches/measure/window.ctl
set op_ok = $&window_ok

* ----------------------------------------------------------------------------
* Each dwell: pad error at its end, vref recovery after its edge
* ----------------------------------------------------------------------------
* code 9 is idle
compose pad_codes values 9 0 9 1 9 2 9 3 0 1 2 3 0 2 1 3 2 0 3 1 0 9
let pad_nodes = vector(4)
let pad_nodes[0] = ref0
let pad_nodes[1] = ref1
let pad_nodes[2] = ref2
let pad_nodes[3] = 0
let pad_in     = v(atest)
let pad_first  = 50u
let pad_length = 16u
let pad_rise   = 2n
let pad_read   = 1u
source $ROOT/benches/measure/pad.ctl

let settle_in    = v(vref)
let settle_final = ref0
let settle_band  = 0.005
let settle_edges = pad_first + vector(length(pad_codes))*pad_length + pad_rise
let settle_ends  = settle_edges + pad_length - pad_rise
source $ROOT/benches/measure/settle.ctl

if $op_ok = 1
  let k = 0
  while k lt pad_reads
    let err = pad_err_mv[k]
    echo "err_mv = $&err"
    let k = k + 1
  end
  let recovery_us = settle_worst*1e6
  echo "vref_recovery_us = $&recovery_us"
else
  echo "operating point outside its window: no figure printed"
end
.endc
.end

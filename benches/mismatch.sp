* ============================================================================
* mismatch.sp  VREF of one mismatch sample after start-up
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply, pins and loads
* ----------------------------------------------------------------------------
Vsup  sup  0 pwl(0 0 20u {vdd})
Rsup  sup  vdd 1
Rpd   pd        0 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include $ROOT/benches/trim_pins.inc
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(xdut.vbg) v(xdut.va) v(xdut.vb) v(xdut.ve2)
tran 50n 50u 0 50n
meas tran vref_end find v(vref) at=50u
meas tran vbg_end  find v(xdut.vbg) at=50u
let core = (v(xdut.vb) - v(xdut.ve2))/18.2e3
meas tran core_end find core at=50u
meas tran va_end   find v(xdut.va) at=50u
meas tran vb_end   find v(xdut.vb) at=50u
let vref_mv = vref_end*1e3

* closed-loop input offset of the EA, the constant part of the die's error
let ea_offset_mv = (va_end - vb_end)*1e3
if (vbg_end ge 0.9) & (core_end ge 1.5e-6) & (core_end le 4.5e-6)
  print vref_mv
  print ea_offset_mv
else
  echo "sample did not start: no figure printed"
end
.endc
.end

* ============================================================================
* ramp_pdlow.sp  Start from a supply ramp with every pin held low
* ============================================================================
.include ../spice/sokvar.spice

* ----------------------------------------------------------------------------
* Supply ramp from 0 V, no pd pulse
* ----------------------------------------------------------------------------
* The ramp time is a parameter so that a row can set it (at = {tramp = [...]}).
.param tramp = 3u
Vsup  sup  0 pwl(0 0 {tramp} {vdd})
Rsup  sup  vdd 1
* Marker that steps 60 us after the supply is up, where vref is read
Vmark mark 0 pwl(0 0 {tramp+60u} 0 {tramp+60.001u} 1)

* pd held low from the start by a buffer on the ramping supply
Xbpd  0 0 0 vdd vdd pd sky130_fd_sc_hd__buf_2
.include $ROOT/benches/pins_low.inc

* ----------------------------------------------------------------------------
* Macro and loads
* ----------------------------------------------------------------------------
Xdut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
save v(vref) v(xdut.vbg) v(xdut.xmacro.det) v(mark)
tran 10n 66u 0 10n
wrdata ramp_pdlow_wave.txt v(vref) v(xdut.vbg) v(xdut.xmacro.det)

* ----------------------------------------------------------------------------
* vref 60 us after the supply is up
* ----------------------------------------------------------------------------
meas tran vref_60 find v(vref) when v(mark)=0.5 cross=1
meas tran vbg_60  find v(xdut.vbg) when v(mark)=0.5 cross=1
echo "vref_v = $&vref_60"
echo "vbg_v = $&vbg_60"
.endc
.end

* ============================================================================
* model.sp  Compiled model over temperature, supply ripple and wake
* ============================================================================
.include @HEADER@
.model sokvar_fit sokvar
@PARAMS@

* ----------------------------------------------------------------------------
* Supply, pins and loads, as in the macro benches
* ----------------------------------------------------------------------------
Vsup  sup  0 dc {vdd} ac 1
Rsup  sup  vdd 1
* pd high from 10 us to 20 us, released with a 2 ns edge
Vpd   pdx  0 dc 0 pwl(0 0 10u 0 10.002u {vdd} 20u {vdd} 20.002u 0)
Rpd   pdx  pd 1k
Rten  tmux_en   0 1k
Rts1  tmux_sel1 0 1k
Rts0  tmux_sel0 0 1k
.include @ROOT@/benches/trim_pins.inc
.param code = @CODE@
Ndut  vdd 0 pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar_fit
Cload vref 0 2p
Rpad  atest 0 1g
Cpad  atest 0 10p

.control
pre_osdi @OSDI@
set wr_singlescale
set wr_vecnames

* ----------------------------------------------------------------------------
* VREF over temperature
* ----------------------------------------------------------------------------
dc temp -40 125 @STEP@
wrdata model_tc.txt vref

* ----------------------------------------------------------------------------
* PSRR at 1 kHz
* ----------------------------------------------------------------------------
ac dec 20 10 10meg
let psrr = db(v(vdd)/v(vref))
meas ac psrr_1k find psrr at=1k
echo "psrr_db = $&psrr_1k"

* ----------------------------------------------------------------------------
* Wake: 1 - 1/e of the settled value after release
* ----------------------------------------------------------------------------
tran 10n 40u 0 10n
meas tran vfinal avg v(vref) from=38u to=40u
meas tran vpd find v(vref) at=19.9u
let wake_left = v(vref) - (1 - exp(-1))*vfinal
meas tran t_rise when wake_left=0 rise=1 from=20u
let tau_us = (t_rise - 20.001u)*1e6
echo "tau_us = $&tau_us"
echo "pd_v = $&vpd"
.endc
.end

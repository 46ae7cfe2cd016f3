* ============================================================================
* trim_path.sp  On-resistance of the trim tree's selected path
* ============================================================================
.include ../spice/sokvar_trim.spice

* ----------------------------------------------------------------------------
* Supply, taps and code
* ----------------------------------------------------------------------------
* The taps stand for the core's string, 0.85 mV a step about 1.17 V, so that
* vsel with no test current shows which tap a code selected.
.param code  = 0
.param itest = 0
Vsup  vdd 0 {vdd}
Vpd   pd  0 0

.param tap_step = 0.85m
Vtap0  tap0  0 {1.17 - 16*tap_step}
Vtap1  tap1  0 {1.17 - 15*tap_step}
Vtap2  tap2  0 {1.17 - 14*tap_step}
Vtap3  tap3  0 {1.17 - 13*tap_step}
Vtap4  tap4  0 {1.17 - 12*tap_step}
Vtap5  tap5  0 {1.17 - 11*tap_step}
Vtap6  tap6  0 {1.17 - 10*tap_step}
Vtap7  tap7  0 {1.17 - 9*tap_step}
Vtap8  tap8  0 {1.17 - 8*tap_step}
Vtap9  tap9  0 {1.17 - 7*tap_step}
Vtap10 tap10 0 {1.17 - 6*tap_step}
Vtap11 tap11 0 {1.17 - 5*tap_step}
Vtap12 tap12 0 {1.17 - 4*tap_step}
Vtap13 tap13 0 {1.17 - 3*tap_step}
Vtap14 tap14 0 {1.17 - 2*tap_step}
Vtap15 tap15 0 {1.17 - 1*tap_step}
Vtap16 tap16 0 {1.17}
Vtap17 tap17 0 {1.17 + 1*tap_step}
Vtap18 tap18 0 {1.17 + 2*tap_step}
Vtap19 tap19 0 {1.17 + 3*tap_step}
Vtap20 tap20 0 {1.17 + 4*tap_step}
Vtap21 tap21 0 {1.17 + 5*tap_step}
Vtap22 tap22 0 {1.17 + 6*tap_step}
Vtap23 tap23 0 {1.17 + 7*tap_step}
Vtap24 tap24 0 {1.17 + 8*tap_step}
Vtap25 tap25 0 {1.17 + 9*tap_step}
Vtap26 tap26 0 {1.17 + 10*tap_step}
Vtap27 tap27 0 {1.17 + 11*tap_step}
Vtap28 tap28 0 {1.17 + 12*tap_step}
Vtap29 tap29 0 {1.17 + 13*tap_step}
Vtap30 tap30 0 {1.17 + 14*tap_step}
Vtap31 tap31 0 {1.17 + 15*tap_step}

* Bits of the two's complement code, as the control drives them: trk is bit
* k, trbk its complement
Vtr4  tr4  0 {vdd*(floor((code+32*(code<0))/16) - 2*floor((code+32*(code<0))/32))}
Vtr3  tr3  0 {vdd*(floor((code+32*(code<0))/8) - 2*floor((code+32*(code<0))/16))}
Vtr2  tr2  0 {vdd*(floor((code+32*(code<0))/4) - 2*floor((code+32*(code<0))/8))}
Vtr1  tr1  0 {vdd*(floor((code+32*(code<0))/2) - 2*floor((code+32*(code<0))/4))}
Vtr0  tr0  0 {vdd*(floor((code+32*(code<0))/1) - 2*floor((code+32*(code<0))/2))}
Vtrb4 trb4 0 {vdd - vdd*(floor((code+32*(code<0))/16) - 2*floor((code+32*(code<0))/32))}
Vtrb3 trb3 0 {vdd - vdd*(floor((code+32*(code<0))/8) - 2*floor((code+32*(code<0))/16))}
Vtrb2 trb2 0 {vdd - vdd*(floor((code+32*(code<0))/4) - 2*floor((code+32*(code<0))/8))}
Vtrb1 trb1 0 {vdd - vdd*(floor((code+32*(code<0))/2) - 2*floor((code+32*(code<0))/4))}
Vtrb0 trb0 0 {vdd - vdd*(floor((code+32*(code<0))/1) - 2*floor((code+32*(code<0))/2))}

Itest vsel 0 {itest}
Xdut  vdd 0 pd vsel tr0 tr1 tr2 tr3 tr4 trb0 trb1 trb2 trb3 trb4
+     tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+     tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+     sokvar_trim

.control
save vsel

* ----------------------------------------------------------------------------
* Every code, with no current and with 100 nA out of vsel
* ----------------------------------------------------------------------------
* reset drops the options, which are set again for every code. Each dc opens
* a new plot, so the results are kept in lists of variables, in uV. The
* distance from the tap is kept unsigned, since compose reads a minus sign
* in its list as a subtraction.
set path_drops = ( )
set path_offs  = ( )
foreach path_code -16 -15 -14 -13 -12 -11 -10 -9 -8 -7 -6 -5 -4 -3 -2 -1
+                 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $path_code
  reset
  option reltol=1e-6
  option vntol=1e-9
  dc itest 0 100n 100n
  let path_drop = (vsel[0] - vsel[1])*1e6
  let path_off  = abs(vsel[0] - 1.17 - ($path_code)*0.85e-3)*1e6
  set path_drops = ( $path_drops $&path_drop )
  set path_offs  = ( $path_offs $&path_off )
  echo "code $path_code: vsel $&path_off uV from its tap, $&path_drop uV down at 100 nA"
end

* ----------------------------------------------------------------------------
* Worst path
* ----------------------------------------------------------------------------
compose path_drop_uv values $path_drops
compose path_off_uv  values $path_offs
let path_test_na = 100
let path_step_uv = 850
source $ROOT/benches/measure/path.ctl
if path_ok = 1
  let path_worst_code = path_worst - 16
  echo "path_kohm = $&path_kohm"
  echo "worst at code $&path_worst_code"
else
  echo "some code did not select its own tap: no figure printed"
end
.endc
.end

* ============================================================================
* core.sp  Core alone, bandgap voltage where its branches balance
* ============================================================================
.include ../spice/sokvar_core.spice

* ----------------------------------------------------------------------------
* Supply and gate line
* ----------------------------------------------------------------------------
* The gate line stands in for the EA. Driven, it leaves the core no loop,
* so every point of the sweep has one solution.
Vsup  vdd 0 {vdd}
Vgl   gl  0 {vdd}
Xdut  vdd 0 gl va vb vbg vbe ve2
+     tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+     tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31
+     sokvar_core

.control
save v(va) v(vb) v(vbg) i(vsup)
option reltol=1e-5

* ----------------------------------------------------------------------------
* Sweep of the gate line, from off to well past the balance point
* ----------------------------------------------------------------------------
dc vgl 2.0 0 -1m
let balance_va    = v(va)
let balance_vb    = v(vb)
let balance_vbg   = v(vbg)
let balance_core  = -i(vsup)
let balance_floor = 1e-6
source $ROOT/benches/measure/balance.ctl
echo "balance: $&balance_count crossing(s) of va and vb above 1 uA of core current"

if balance_found
  let core_ua = balance_at_core*1e6
  echo "vbg_v = $&balance_at_vbg"
  echo "core_ua = $&core_ua"
else
  echo "no single balance point with current flowing: no figure printed"
end
.endc
.end

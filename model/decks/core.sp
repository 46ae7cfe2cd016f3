* ============================================================================
* core.sp  Core alone over temperature, gate line swept
* ============================================================================
.include @HEADER@
.include @NETLIST@

* ----------------------------------------------------------------------------
* Supply and gate line
* ----------------------------------------------------------------------------
* As in the core bench, the gate line stands in for the EA, so every point
* has one solution and the balance va = vb is found between points.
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
* Gate line from vdd to 0 V at each temperature
* ----------------------------------------------------------------------------
* In 10 mV steps the interpolated balance is within 0.02 mV of a 1 mV sweep
* at typical, with a tenth of the points.
dc vgl @VDD@ 0 -10m temp -40 125 5
let core = -i(vsup)
set wr_singlescale
set wr_vecnames
wrdata core.txt va vb vbg core
.endc
.end

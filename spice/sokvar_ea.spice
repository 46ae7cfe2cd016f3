* ============================================================================
* sokvar_ea.spice  Core error amplifier, two-stage Miller
* ============================================================================
.subckt sokvar_ea vdd vss va vb gl pbias pd pd_b

* ----------------------------------------------------------------------------
* Tail, 2 uA
* ----------------------------------------------------------------------------
* two pbias units in weak inversion, so the tail holds at VSD = 0.1 V (slow_cold)
XPt0 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPt1 cs pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ----------------------------------------------------------------------------
* Input pair, well on the common source
* ----------------------------------------------------------------------------
* W/L = 40 keeps it in weak inversion at 1 uA, W*L = 1000 um2 for the offset
XPa d1 va cs cs sky130_fd_pr__pfet_01v8_lvt W=200 L=5 nf=10 ad=29 as=29 pd=220 ps=220
XPb o1 vb cs cs sky130_fd_pr__pfet_01v8_lvt W=200 L=5 nf=10 ad=29 as=29 pd=220 ps=220

* ----------------------------------------------------------------------------
* NMOS mirror
* ----------------------------------------------------------------------------
* W*L = 64 um2 for the offset, W/L = 1 keeps the d1 pole near 1 MHz
XNm0 d1 d1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
XNm1 o1 d1 vss vss sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6

* ----------------------------------------------------------------------------
* Second stage, sinks from P0 in the core
* ----------------------------------------------------------------------------
* 1.5x the mirror unit, so P0 carries 1.5 uA when o1 equals d1
XN2  gl  o1   vss vss sky130_fd_pr__nfet_01v8 W=60 L=8 ad=17.4 as=17.4 pd=120.6 ps=120.6

* ----------------------------------------------------------------------------
* Compensation
* ----------------------------------------------------------------------------
* Cc (3.2 pF) sets the core loop's UGF to 170 to 310 kHz over the corners.
* Rz (130 kohm) puts its zero under the gate-line pole, for 55 deg at fast_hot.
XCc  cc gl sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XRz  o1 rz vss sky130_fd_pr__res_high_po W=1 L=400
* opens Cc from o1 in power-down, about 2 kohm added to Rz when running
XNcc rz pd_b cc vss sky130_fd_pr__nfet_01v8 W=2 L=0.15 ad=0.58 as=0.58 pd=4.6 ps=4.6
* Cx matches Cc from vdd into the mirror diode, so the mirror cancels the
* ripple current that Cc pulls from o1 while the gate line follows vdd.
* Rx (195 kohm) hides Cx from the d1 pole above 200 kHz.
XCx  cx vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XRx  d1 cx vss sky130_fd_pr__res_high_po W=1 L=600

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Gate line to vdd turns P0 to P3 off, o1 low turns the second stage off.
* Both plates of Cc sit at vdd, so Cc keeps about the 30 mV that it holds
* when running and needs no slewing on wake. L=1 because an L=0.15 PMOS
* leaks 74 nA into these nodes at fast_hot.
XPpd gl pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XPcc cc pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNpd o1 pd   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ----------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ----------------------------------------------------------------------------
Ccw_o1 o1 vss 5f
Ccw_d1 d1 vss 5f
Ccw_cs cs vss 5f
Ccw_cc cc vss 3f
.ends sokvar_ea

* ============================================================================
* sokvar_ea.spice  Core error amplifier, two-stage Miller
* ============================================================================
.subckt sokvar_ea vdd vss va vb gl pbias pd pd_b det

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
* W/L = 5 keeps d1 in weak inversion, below the pair's drains at fast_hot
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
XRz  o1 cc vss sky130_fd_pr__res_high_po W=1 L=400
* Cx matches Cc from vdd into the mirror diode, so the mirror cancels the
* ripple current that Cc pulls from o1 while the gate line follows vdd.
* Rx (195 kohm) hides Cx from the d1 pole above 200 kHz.
XCx  cx vdd sky130_fd_pr__cap_mim_m3_1 W=40 L=40
XRx  d1 cx vss sky130_fd_pr__res_high_po W=1 L=600

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* Gate line to vdd turns P0 to P3 off, o1 low turns the second stage off.
* Cc stays on o1 through Rz, so o1 and cc both sit at vss and the release
* puts no charge onto o1. L=1 because an L=0.15 PMOS leaks 74 nA into these
* nodes at fast_hot.
XPpd gl pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=2 L=1 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNpd o1 pd   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ----------------------------------------------------------------------------
* Start assist
* ----------------------------------------------------------------------------
* Cc must swing by about the gate line's 1 to 1.3 V on every wake. The assist
* charges it from four bias units while the core draws less than about a
* quarter of its current, so XN2 carries the gate line down with the loop
* closed and o1 ends near its running level. A kick on the gate line alone
* drags o1 to vss through Cc and the core falls back once the kick ends.
* copy of P0 at 1/3, 0.5 uA when running
XPsc nc  gl    vdd vdd sky130_fd_pr__pfet_01v8 W=5 L=14 ad=1.45 as=1.45 pd=10.6 ps=10.6
* Small so that nc and run move within tens of ns at the threshold current.
* With W=2 L=4 the copy took about 1 us to charge nc, the gate line ran past
* its level meanwhile, and vbg peaked 13 % high at fast_hot.
XNsd nc  nc    vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
XNss run nc    vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=1 ad=0.15 as=0.15 pd=1.6 ps=1.6
* 12 % of a bias unit, so run falls once the copy passes 120 nA (a quarter
* of its running current)
XPsr run pbias vdd vdd sky130_fd_pr__pfet_01v8 W=2.4 L=1 ad=0.7 as=0.7 pd=5.4 ps=5.4
* The start-up detector's latch ends the assist for good once the core runs
* at half its current. Without it the assist fired a second time at ss,
* -40 C and 1.98 V, when the core current fell back after the first, and
* vbg peaked 45 % high.
XNsx run det   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Four bias units into cc, clamped at the gate voltage of XNrp, a copy of
* XN2 at 1/6 carrying the four units. o1 then stops where XN2 sinks 24 uA.
* Unclamped, o1 rose 70 mV above its running level while the supply ramp
* held the core off, the gate line ran 64 mV past its level, and vref rose
* 11.6 % above its final value at slow_cold.
XPk0 kx  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPk1 kx  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPk2 kx  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPk3 kx  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNrs kx  run   rp  vss sky130_fd_pr__nfet_01v8 W=0.42 L=0.5 ad=0.12 as=0.12 pd=1.4 ps=1.4   $ no replica current once run is low
XNrp rp  rp    vss vss sky130_fd_pr__nfet_01v8 W=10 L=8 ad=2.9 as=2.9 pd=20.6 ps=20.6   $ L of XN2, W/6
XNks rp  run   cc  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6     $ W=0.42 dropped 50 mV at slow_cold
* Rz shorted while the assist runs. The assist current through Rz would hold
* o1 above cc and drive the gate line past its level when the assist ends.
* W=5 keeps o1 within a few mV of cc at fast_hot, where W=2 left vbg ringing
* 1 % over and under its level after the assist.
XNby o1  run   cc  vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6

* ----------------------------------------------------------------------------
* Landing after the assist
* ----------------------------------------------------------------------------
* The bias generator's start couples va and vb down through the pair, and
* only vb's eight PNPs discharge it, so when run falls vb still stands up to
* 0.27 V above va (slow_cold, 1.98 V). Left alone, the pair then pulled o1
* from its running 0.58 V to 0.34 V, the gate line rose back and vbg dipped
* from 1.05 to 0.87 V. While land is high the inputs are shorted and o1 and
* cc are held at rf, o1's running level, so the core lands on its current
* while the emitters charge, and the amplifier takes over from there.
* rf: one bias unit into a copy of the mirror unit, where XN2 (1.5 units)
* sinks P0's running current. Fed only while tm is low (the assist and the
* landing), so it draws nothing when running or in power-down.
XPrf rs  pbias vdd vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPrg rf  tm    rs  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNrf rf  rf    vss vss sky130_fd_pr__nfet_01v8 W=40 L=8 ad=11.6 as=11.6 pd=80.6 ps=80.6
* Timer. run holds tm low; once run falls XPtm recharges it, and land ends
* 0.16 / 0.25 / 0.50 us later at fast_hot / typical / slow_cold (0.22 us at
* slow_cold with 1.98 V). Its gate is at vss, not pbias, so tm also sits
* high in power-down and on a supply ramp with the bias off, and no landing
* happens unless the assist has run.
XPtm tm  vss   vdd vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XNtm tm  run   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6   $ outdrives XPtm
XCtm tm  vss   sky130_fd_pr__cap_mim_m3_1 W=10 L=10
* land = NOR(run, tm); small devices, it drives three gates
XPl0 ln0  run vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPl1 land tm  ln0 vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNl0 land run vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
XNl1 land tm  vss vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
* The three landing switches. Without XNeq the pair sank about as much as
* rf's one unit and pulled rf down with o1; a tie of o1 to the mirror diode
* d1 in place of rf held o1 up where the pair must stop the gate line at
* fast_hot (doc/design_notes.md, rows 128 to 130).
XNeq va  land vb  vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.6 ps=8.6   $ va = vb while the emitters charge
XNld o1  land rf  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6   $ o1 to its running level
XNbl o1  land cc  vss sky130_fd_pr__nfet_01v8 W=5 L=0.5 ad=1.45 as=1.45 pd=10.6 ps=10.6  $ as XNby, so cc lands with o1

* ----------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ----------------------------------------------------------------------------
Ccw_o1 o1 vss 5f
Ccw_d1 d1 vss 5f
Ccw_cs cs vss 5f
Ccw_cc cc vss 3f
Ccw_run run vss 2f
.ends sokvar_ea

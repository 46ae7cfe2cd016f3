* ============================================================================
* sokvar_startup.spice  Bias generator, start-up kick and detector
* ============================================================================
.subckt sokvar_startup vdd vss gl pd pd_b pbias nbias det

* ----------------------------------------------------------------------------
* Beta multiplier, 1 uA
* ----------------------------------------------------------------------------
* nbias diode is the 1 uA unit copied by the EA, buffer and detector
XNb0 nbias nbias vss  vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
* K = 4, as four separate units
XNk0 pbias nbias rs   vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNk1 pbias nbias rs   vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNk2 pbias nbias rs   vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
XNk3 pbias nbias rs   vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
* Rb (59 kohm) sets 1 uA from the VGS difference of the K = 4 pair
XRb  rs    vss   vss sky130_fd_pr__res_high_po W=1 L=180
* pbias diode is the 1 uA unit copied by the EA tail
XPb0 pbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6
XPb1 nbias pbias vdd  vdd sky130_fd_pr__pfet_01v8 W=20 L=1 ad=5.8 as=5.8 pd=40.6 ps=40.6

* ----------------------------------------------------------------------------
* Start device of the beta multiplier
* ----------------------------------------------------------------------------
* weak inverter senses nbias low; four L=20 in series keep its pull-up near 0.1 uA
XPs0 st    pd    sp1  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XPs1 sp1   pd    sp2  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XPs2 sp2   pd    sp3  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XPs3 sp3   pd    vdd  vdd sky130_fd_pr__pfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XNs0 st    nbias vss  vss sky130_fd_pr__nfet_01v8 W=2 L=0.5 ad=0.58 as=0.58 pd=4.6 ps=4.6
XNs1 st    pd    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNst pbias st    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ----------------------------------------------------------------------------
* Detector
* ----------------------------------------------------------------------------
* copy of the core current at 2/3 of P1, against one 1 uA unit, so det rises
* once the core runs at half of its 3 uA
XPc  det   gl    vdd  vdd sky130_fd_pr__pfet_01v8 W=20 L=14 ad=5.8 as=5.8 pd=40.6 ps=40.6
XNc  det   nbias vss  vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6
* preset armed in power-down
XNdp det   pd    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Preset also while the bias generator is off (st high). On a supply ramp
* with pd low nbias stays near 0 V, XNc sinks nothing and det latched high
* before the core ran. st rises whenever the bias must start, so the latch
* is cleared before the kick can act. W/L = 1 outdrives XPl0 and XPl1 in
* series; L=0.5 keeps its gate load on st's 0.1 uA pull-up to about 2 fF.
XNds det   st    vss  vss sky130_fd_pr__nfet_01v8 W=0.5 L=0.5 ad=0.15 as=0.15 pd=1.6 ps=1.6
* Latch. Once det trips and the kick falls, XPl1 holds det high until pd or
* a bias restart, so the kick fires once a wake. Without it the kick toggled
* five times at slow_cold while the core current hovered at the threshold.
* XPl0 opens in pd so the preset draws no current.
XPl0 dl    pd    vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPl1 det   kick  dl   vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ----------------------------------------------------------------------------
* Kick, NOR of det and pd
* ----------------------------------------------------------------------------
XPn0 kn    det   vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XPn1 kick  pd    kn   vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNn0 kick  det   vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNn1 kick  pd    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
* Kick sink limited to one bias unit, so it needs nbias and never fights pd.
* It lifts the core out of its zero-current state. The EA's start assist
* moves the gate line, and a larger sink here pulls o1 low through Cc.
XNk  gl    kick  kx   vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.6 ps=2.6
XNkb kx    nbias vss  vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.6 ps=8.6

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
XNpd nbias pd    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.15 ad=0.29 as=0.29 pd=2.6 ps=2.6
* L=1 keeps its leakage at fast_hot out of the 1 uA diode
XPpd pbias pd_b  vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6

* ----------------------------------------------------------------------------
* Wire loads, estimated until drawn
* ----------------------------------------------------------------------------
* nbias runs to the EA, buffer and detector, about 150 um
Ccw_nbias nbias vss 20f
Ccw_pbias pbias vss 10f
Ccw_det   det   vss 3f
Ccw_kick  kick  vss 2f
.ends sokvar_startup

* ============================================================================
* sokvar_tmux.spice  Analog test mux with series resistor and clamps
* ============================================================================

.subckt sokvar_tmux vdd vss vref vbe ve2 atest tg0 tg1 tg2 tg3 tgb0 tgb1 tgb2
+ tgb3 idle

* transmission gates
* The PMOS is pfet_01v8_lvt because pfet_01v8 with its body at vdd leaves a dead
* band near 1 V at slow_cold, where neither half conducts (over 1 Mohm). Its off
* leakage stays low since the gate is at vdd and no node rises above 1.3 V.
* W=6 and W=24 hold Ron under 7.3 kohm at slow_cold, worst near 0.8 V.
XN0 vref tg0  bus vss sky130_fd_pr__nfet_01v8     W=6  L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XP0 vref tgb0 bus vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
XN1 vbe  tg1  bus vss sky130_fd_pr__nfet_01v8     W=6  L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XP1 vbe  tgb1 bus vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
XN2 ve2  tg2  bus vss sky130_fd_pr__nfet_01v8     W=6  L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XP2 ve2  tgb2 bus vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1
XN3 vss  tg3  bus vss sky130_fd_pr__nfet_01v8     W=6  L=0.5 ad=1.74 as=1.74 pd=12.58 ps=12.58 nf=1
XP3 vss  tgb3 bus vdd sky130_fd_pr__pfet_01v8_lvt W=24 L=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58 nf=1

* idle clamp
XNC bus  idle vss vss sky130_fd_pr__nfet_01v8     W=0.42 L=1 ad=0.12 as=0.12 pd=1.42 ps=1.42 nf=1  $ narrow and long to keep its off leakage low

* series resistor to the pad
XRS bus atest vss sky130_fd_pr__res_high_po W=1 L=1.9  $ about 1 kohm at typical

* secondary protection
* rs_int=0 as in the kit's own esd wrappers. The default series resistance of
* 600e-12 ohm is lost in double precision at 1 V and puts about 1 uA of false
* current on the bus.
XDN vss bus sky130_fd_pr__diode_pw2nd_05v5 area=4 perim=8 rs_int=0  $ 2 x 2 um, 0.15 nA at 125 C
XDP bus vdd sky130_fd_pr__diode_pd2nw_05v5 area=4 perim=8 rs_int=0  $ 2 x 2 um, 0.39 nA at 125 C

* estimated wire loads
Ccw_bus   bus   vss 10f  $ about 60 um of met1 joining the gates and diodes
Ccw_atest atest vss 20f  $ about 150 um of met2 to the pad
.ends sokvar_tmux

* ============================================================================
* sokvar_core.spice  Bandgap core with curvature correction
* ============================================================================
.subckt sokvar_core vdd vss gl va vb vbg vbe ve2

* ----------------------------------------------------------------------------
* Gate line and current sources
* ----------------------------------------------------------------------------
* P0 is the diode master at half of P1, so the EA's second stage sets 1.5 uA
XP0 gl  gl vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=14 ad=4.35 as=4.35 pd=30.6 ps=30.6
* W*L = 420 um2 each for the P1:P2 match, 3 uA at 27 C
XP1 d1  gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6
XP2 d2  gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6
* 0.4 um under P1 trims the tilt between whole R2 segments (0.1 um is 0.3 %
* of I3, 2.5 mV of vbg)
XP3 vbg gl vdd vdd sky130_fd_pr__pfet_01v8 W=29.6 L=14 ad=8.58 as=8.58 pd=59.8 ps=59.8

* Rd1 and Rd2, near R2, lift the P1 and P2 drains to about vbg. P1 to P3 then
* share one VSD and one output conductance, so a supply step moves all three
* currents alike and the loop cancels it (P3 alone at 0.37 V VSD cost 10 dB
* of PSRR at slow_cold).
XRd1 d1 va vss sky130_fd_pr__res_high_po W=1 L=550
XRd2 d2 vb vss sky130_fd_pr__res_high_po W=1 L=550

* ----------------------------------------------------------------------------
* Bipolar devices, 1 : 8 : 1
* ----------------------------------------------------------------------------
XQ1   vss vss va  sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_0 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_1 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_2 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_3 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_4 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_5 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_6 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ2_7 vss vss ve2 sky130_fd_pr__pnp_05v5_W3p40L3p40
XQ3   vss vss vbe sky130_fd_pr__pnp_05v5_W3p40L3p40

* ----------------------------------------------------------------------------
* R1 and R2, equal 3.64 kohm segments 1 um wide
* ----------------------------------------------------------------------------
* R1 = 5 segments (18.2 kohm) sets I = VT ln 8 / R1 near 3 uA
XR1_0 vb     r1_1   vss sky130_fd_pr__res_high_po W=1 L=10
XR1_1 r1_1   r1_2   vss sky130_fd_pr__res_high_po W=1 L=10
XR1_2 r1_2   r1_3   vss sky130_fd_pr__res_high_po W=1 L=10
XR1_3 r1_3   r1_4   vss sky130_fd_pr__res_high_po W=1 L=10
XR1_4 r1_4   ve2    vss sky130_fd_pr__res_high_po W=1 L=10

* R2 = 50 segments (182 kohm), R2/R1 = 10 with the correction on
XR2_0  vbg    r2_1   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_1  r2_1   r2_2   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_2  r2_2   r2_3   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_3  r2_3   r2_4   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_4  r2_4   r2_5   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_5  r2_5   r2_6   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_6  r2_6   r2_7   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_7  r2_7   r2_8   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_8  r2_8   r2_9   vss sky130_fd_pr__res_high_po W=1 L=10
XR2_9  r2_9   r2_10  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_10 r2_10  r2_11  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_11 r2_11  r2_12  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_12 r2_12  r2_13  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_13 r2_13  r2_14  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_14 r2_14  r2_15  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_15 r2_15  r2_16  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_16 r2_16  r2_17  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_17 r2_17  r2_18  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_18 r2_18  r2_19  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_19 r2_19  r2_20  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_20 r2_20  r2_21  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_21 r2_21  r2_22  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_22 r2_22  r2_23  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_23 r2_23  r2_24  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_24 r2_24  r2_25  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_25 r2_25  r2_26  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_26 r2_26  r2_27  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_27 r2_27  r2_28  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_28 r2_28  r2_29  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_29 r2_29  r2_30  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_30 r2_30  r2_31  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_31 r2_31  r2_32  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_32 r2_32  r2_33  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_33 r2_33  r2_34  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_34 r2_34  r2_35  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_35 r2_35  r2_36  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_36 r2_36  r2_37  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_37 r2_37  r2_38  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_38 r2_38  r2_39  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_39 r2_39  r2_40  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_40 r2_40  r2_41  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_41 r2_41  r2_42  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_42 r2_42  r2_43  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_43 r2_43  r2_44  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_44 r2_44  r2_45  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_45 r2_45  r2_46  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_46 r2_46  r2_47  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_47 r2_47  r2_48  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_48 r2_48  r2_49  vss sky130_fd_pr__res_high_po W=1 L=10
XR2_49 r2_49  vbe    vss sky130_fd_pr__res_high_po W=1 L=10

* ----------------------------------------------------------------------------
* Curvature correction
* ----------------------------------------------------------------------------
* Ncorr: W 0.5, two L=20 in series (L=40 is past the last model bin), gate on va.
* About 90 nA at -40 C, 38 nA at 27 C and 7 nA at 125 C, taken from Q2.
XNc0 ve2   va nc_1 vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6
XNc1 nc_1  va vss  vss sky130_fd_pr__nfet_01v8 W=0.5 L=20 ad=0.15 as=0.15 pd=1.6 ps=1.6

.ends sokvar_core

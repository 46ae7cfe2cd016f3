* ============================================================================
* sokvar_core.spice  Bandgap core with curvature correction
* ============================================================================
.subckt sokvar_core vdd vss gl va vb vbg vbe ve2
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31

* ----------------------------------------------------------------------------
* Gate line and current sources
* ----------------------------------------------------------------------------
* P0 is the diode master at half of P1, so the EA's second stage sets 1.5 uA
XP0 gl  gl vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=14 ad=4.35 as=4.35 pd=30.6 ps=30.6
* P1 to P3 identical, W*L = 420 um2 each for the match, 3 uA at 27 C. The
* start-up detector copies them at W=20 L=14, so L and W/L stay as they are.
XP1 d1  gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6
XP2 d2  gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6
XP3 r2_top gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6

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
* Resistor strings, one unit segment
* ----------------------------------------------------------------------------
* Every resistor is the W=1 L=10 unit (3.64 kohm at 27 C with its contact
* head, which has no TC), so R2/R1 and the drain levels hold at every corner.
* A fraction of a unit is made of whole units in parallel.

* R1 = 5 units (18.2 kohm) sets I = VT ln 8 / R1 near 3 uA
XR1_0   vb       r1_1     vss sky130_fd_pr__res_high_po W=1 L=10
XR1_1   r1_1     r1_2     vss sky130_fd_pr__res_high_po W=1 L=10
XR1_2   r1_2     r1_3     vss sky130_fd_pr__res_high_po W=1 L=10
XR1_3   r1_3     r1_4     vss sky130_fd_pr__res_high_po W=1 L=10
XR1_4   r1_4     ve2      vss sky130_fd_pr__res_high_po W=1 L=10

* R2 = 45 3/4 units from vbg to vbe sets the tilt with Ncorr, the lowest box
* TC at code 0 on the extracted core at typical (4.75 ppm/C, against 8.36 at
* 45 7/12). Its first two units are the lower half of the trim string, 11/12
* of a unit each, so the string from r2_2 is 43 11/12 units. The half, the
* quarter and the sixth (two, four and six units in parallel) set the tilt
* in twelfths, about 1 mV of vref each.
XR2_0   vbg      tap5     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_1   tap5     r2_2     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_2   r2_2     r2_3     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_3   r2_3     r2_4     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_4   r2_4     r2_5     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_5   r2_5     r2_6     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_6   r2_6     r2_7     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_7   r2_7     r2_8     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_8   r2_8     r2_9     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_9   r2_9     r2_10    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_10  r2_10    r2_11    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_11  r2_11    r2_12    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_12  r2_12    r2_13    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_13  r2_13    r2_14    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_14  r2_14    r2_15    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_15  r2_15    r2_16    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_16  r2_16    r2_17    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_17  r2_17    r2_18    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_18  r2_18    r2_19    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_19  r2_19    r2_20    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_20  r2_20    r2_21    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_21  r2_21    r2_22    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_22  r2_22    r2_23    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_23  r2_23    r2_24    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_24  r2_24    r2_25    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_25  r2_25    r2_26    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_26  r2_26    r2_27    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_27  r2_27    r2_28    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_28  r2_28    r2_29    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_29  r2_29    r2_30    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_30  r2_30    r2_31    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_31  r2_31    r2_32    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_32  r2_32    r2_33    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_33  r2_33    r2_34    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_34  r2_34    r2_35    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_35  r2_35    r2_36    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_36  r2_36    r2_37    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_37  r2_37    r2_38    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_38  r2_38    r2_39    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_39  r2_39    r2_40    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_40  r2_40    r2_41    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_41  r2_41    r2_42    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_42  r2_42    r2_43    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_43  r2_43    r2_44    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_44  r2_44    r2_45    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_45  r2_45    r2_46    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_46  r2_45    r2_46    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_47  r2_46    r2_47    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_48  r2_46    r2_47    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_49  r2_46    r2_47    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_50  r2_46    r2_47    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_51  r2_47    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_52  r2_47    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_53  r2_47    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_54  r2_47    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_55  r2_47    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_56  r2_47    vbe      vss sky130_fd_pr__res_high_po W=1 L=10


* ----------------------------------------------------------------------------
* Slope trim string
* ----------------------------------------------------------------------------
* The two units of R2 above vbg and the two below each carry 11 units in
* parallel, so every tap sits an exact fraction of a whole unit's drop from
* its neighbours. The step is 1/12 of a unit's drop, about 0.85 mV at 27 C,
* and tap j is code j - 16, so vbg is code 0. The outer taps of the end
* units lie beyond the code range.
XR2_t1  r2_top   tap27    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_t0  tap27    vbg      vss sky130_fd_pr__res_high_po W=1 L=10
XRt_0   r2_top   fh21     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_1   fh21     fh20     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_2   fh20     fh19     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_3   fh19     fh18     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_4   fh18     fh17     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_5   fh17     fh16     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_6   fh16     tap31    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_7   tap31    tap30    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_8   tap30    tap29    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_9   tap29    tap28    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_10  tap28    tap27    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_11  tap27    tap26    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_12  tap26    tap25    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_13  tap25    tap24    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_14  tap24    tap23    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_15  tap23    tap22    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_16  tap22    tap21    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_17  tap21    tap20    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_18  tap20    tap19    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_19  tap19    tap18    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_20  tap18    tap17    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_21  tap17    vbg      vss sky130_fd_pr__res_high_po W=1 L=10
XRt_22  vbg      tap15    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_23  tap15    tap14    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_24  tap14    tap13    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_25  tap13    tap12    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_26  tap12    tap11    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_27  tap11    tap10    vss sky130_fd_pr__res_high_po W=1 L=10
XRt_28  tap10    tap9     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_29  tap9     tap8     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_30  tap8     tap7     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_31  tap7     tap6     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_32  tap6     tap5     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_33  tap5     tap4     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_34  tap4     tap3     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_35  tap3     tap2     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_36  tap2     tap1     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_37  tap1     tap0     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_38  tap0     fl17     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_39  fl17     fl18     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_40  fl18     fl19     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_41  fl19     fl20     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_42  fl20     fl21     vss sky130_fd_pr__res_high_po W=1 L=10
XRt_43  fl21     r2_2     vss sky130_fd_pr__res_high_po W=1 L=10

* Rd1 and Rd2 = 46 units, R2 from r2_top (47 7/12) less 1 7/12, set the P1
* and P2 drains against P3's, and they follow it under the EA's offset. The
* offset balances the output conductance of P1 and P2 against P3 so that
* the EA's own supply term cancels at 1.62 V and 125 C. Offsets of -2 1/3 to
* -1 2/3 units gave at least 53.8 dB at every supply and temperature end,
* while -3 and -1 units fell to 48.9 and 51.6 dB at fast_hot, 125 C and
* 1.62 V. At -1 7/12 the worst end is 53.8 dB at codes -16, 0 and 15.
XRd1_t1  d1       rd1_t1   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_t0  rd1_t1   rd1_0    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_0   rd1_0    rd1_1    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_1   rd1_1    rd1_2    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_2   rd1_2    rd1_3    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_3   rd1_3    rd1_4    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_4   rd1_4    rd1_5    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_5   rd1_5    rd1_6    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_6   rd1_6    rd1_7    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_7   rd1_7    rd1_8    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_8   rd1_8    rd1_9    vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_9   rd1_9    rd1_10   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_10  rd1_10   rd1_11   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_11  rd1_11   rd1_12   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_12  rd1_12   rd1_13   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_13  rd1_13   rd1_14   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_14  rd1_14   rd1_15   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_15  rd1_15   rd1_16   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_16  rd1_16   rd1_17   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_17  rd1_17   rd1_18   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_18  rd1_18   rd1_19   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_19  rd1_19   rd1_20   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_20  rd1_20   rd1_21   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_21  rd1_21   rd1_22   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_22  rd1_22   rd1_23   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_23  rd1_23   rd1_24   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_24  rd1_24   rd1_25   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_25  rd1_25   rd1_26   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_26  rd1_26   rd1_27   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_27  rd1_27   rd1_28   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_28  rd1_28   rd1_29   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_29  rd1_29   rd1_30   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_30  rd1_30   rd1_31   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_31  rd1_31   rd1_32   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_32  rd1_32   rd1_33   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_33  rd1_33   rd1_34   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_34  rd1_34   rd1_35   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_35  rd1_35   rd1_36   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_36  rd1_36   rd1_37   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_37  rd1_37   rd1_38   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_38  rd1_38   rd1_39   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_39  rd1_39   rd1_40   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_40  rd1_40   rd1_41   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_41  rd1_41   rd1_42   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_42  rd1_42   rd1_43   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_43  rd1_43   va       vss sky130_fd_pr__res_high_po W=1 L=10

XRd2_t1  d2       rd2_t1   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_t0  rd2_t1   rd2_0    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_0   rd2_0    rd2_1    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_1   rd2_1    rd2_2    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_2   rd2_2    rd2_3    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_3   rd2_3    rd2_4    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_4   rd2_4    rd2_5    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_5   rd2_5    rd2_6    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_6   rd2_6    rd2_7    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_7   rd2_7    rd2_8    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_8   rd2_8    rd2_9    vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_9   rd2_9    rd2_10   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_10  rd2_10   rd2_11   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_11  rd2_11   rd2_12   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_12  rd2_12   rd2_13   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_13  rd2_13   rd2_14   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_14  rd2_14   rd2_15   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_15  rd2_15   rd2_16   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_16  rd2_16   rd2_17   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_17  rd2_17   rd2_18   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_18  rd2_18   rd2_19   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_19  rd2_19   rd2_20   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_20  rd2_20   rd2_21   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_21  rd2_21   rd2_22   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_22  rd2_22   rd2_23   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_23  rd2_23   rd2_24   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_24  rd2_24   rd2_25   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_25  rd2_25   rd2_26   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_26  rd2_26   rd2_27   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_27  rd2_27   rd2_28   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_28  rd2_28   rd2_29   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_29  rd2_29   rd2_30   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_30  rd2_30   rd2_31   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_31  rd2_31   rd2_32   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_32  rd2_32   rd2_33   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_33  rd2_33   rd2_34   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_34  rd2_34   rd2_35   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_35  rd2_35   rd2_36   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_36  rd2_36   rd2_37   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_37  rd2_37   rd2_38   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_38  rd2_38   rd2_39   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_39  rd2_39   rd2_40   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_40  rd2_40   rd2_41   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_41  rd2_41   rd2_42   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_42  rd2_42   rd2_43   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_43  rd2_43   vb       vss sky130_fd_pr__res_high_po W=1 L=10

* ----------------------------------------------------------------------------
* Curvature correction
* ----------------------------------------------------------------------------
* Divider of P3's drain, 57 units of W=0.35 L=100 (about 100 kohm each) with
* the tap 21 units above vss, near 0.44 V. The narrow long unit keeps its
* draw near 0.21 uA of P3's current. It hangs from the top of the trim
* string, so that every trim unit carries the same current.
XRdv_t   r2_top   dv_0     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_0   dv_0     dv_1     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_1   dv_1     dv_2     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_2   dv_2     dv_3     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_3   dv_3     dv_4     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_4   dv_4     dv_5     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_5   dv_5     dv_6     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_6   dv_6     dv_7     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_7   dv_7     dv_8     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_8   dv_8     dv_9     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_9   dv_9     dv_10    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_10  dv_10    dv_11    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_11  dv_11    dv_12    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_12  dv_12    dv_13    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_13  dv_13    dv_14    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_14  dv_14    dv_15    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_15  dv_15    dv_16    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_16  dv_16    dv_17    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_17  dv_17    dv_18    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_18  dv_18    dv_19    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_19  dv_19    dv_20    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_20  dv_20    dv_21    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_21  dv_21    dv_22    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_22  dv_22    dv_23    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_23  dv_23    dv_24    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_24  dv_24    dv_25    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_25  dv_25    dv_26    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_26  dv_26    dv_27    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_27  dv_27    dv_28    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_28  dv_28    dv_29    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_29  dv_29    dv_30    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_30  dv_30    dv_31    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_31  dv_31    dv_32    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_32  dv_32    dv_33    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_33  dv_33    dv_34    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_34  dv_34    vtap     vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_35  vtap     dv_36    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_36  dv_36    dv_37    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_37  dv_37    dv_38    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_38  dv_38    dv_39    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_39  dv_39    dv_40    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_40  dv_40    dv_41    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_41  dv_41    dv_42    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_42  dv_42    dv_43    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_43  dv_43    dv_44    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_44  dv_44    dv_45    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_45  dv_45    dv_46    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_46  dv_46    dv_47    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_47  dv_47    dv_48    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_48  dv_48    dv_49    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_49  dv_49    dv_50    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_50  dv_50    dv_51    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_51  dv_51    dv_52    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_52  dv_52    dv_53    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_53  dv_53    dv_54    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_54  dv_54    dv_55    vss sky130_fd_pr__res_high_po W=0.35 L=100
XRdv_55  dv_55    vss      vss sky130_fd_pr__res_high_po W=0.35 L=100

* Ncorr W=8.5 L=5 takes from Q2 a current that rises steeply with
* temperature and flattens the hot end of vbg. The tap's source is about
* 1.3 Mohm, so the gate area is held to 42 um2 and vtap follows vbg within
* 1 us on a wake. W=34 L=20 at the same W/L lagged vbg by about 4 us.
XNc0 ve2   vtap ncs   vss sky130_fd_pr__nfet_01v8 W=8.5 L=5 ad=4.25 as=4.25 pd=18 ps=18

* One divider unit in Ncorr's source. The path from vbg through the tap and
* Ncorr back to vbg is positive feedback, and the unit bounds Ncorr's
* current when vbg runs high. Without it the DC temperature sweep of the
* extracted core at fast_hot failed to converge.
XRdv_s0 ncs      vss      vss sky130_fd_pr__res_high_po W=0.35 L=100

.ends sokvar_core

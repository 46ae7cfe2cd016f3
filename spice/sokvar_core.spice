* ============================================================================
* sokvar_core.spice  Bandgap core with curvature correction
* ============================================================================
.subckt sokvar_core vdd vss gl va vb vbg vbe ve2

* ----------------------------------------------------------------------------
* Gate line and current sources
* ----------------------------------------------------------------------------
* P0 is the diode master at half of P1, so the EA's second stage sets 1.5 uA
XP0 gl  gl vdd vdd sky130_fd_pr__pfet_01v8 W=15 L=14 ad=4.35 as=4.35 pd=30.6 ps=30.6
* P1 to P3 identical, W*L = 420 um2 each for the match, 3 uA at 27 C. The
* start-up detector copies them at W=20 L=14, so L and W/L stay as they are.
XP1 d1  gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6
XP2 d2  gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6
XP3 vbg gl vdd vdd sky130_fd_pr__pfet_01v8 W=30 L=14 ad=8.7 as=8.7 pd=60.6 ps=60.6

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

* R2 = 49 1/4 units sets the tilt with Ncorr; the quarter (four units in
* parallel) is the fine trim, about 1 mV of vref a twelfth of a unit
XR2_0   vbg      r2_1     vss sky130_fd_pr__res_high_po W=1 L=10
XR2_1   r2_1     r2_2     vss sky130_fd_pr__res_high_po W=1 L=10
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
XR2_46  r2_46    r2_47    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_47  r2_47    r2_48    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_48  r2_48    r2_49    vss sky130_fd_pr__res_high_po W=1 L=10
XR2_49  r2_49    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_50  r2_49    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_51  r2_49    vbe      vss sky130_fd_pr__res_high_po W=1 L=10
XR2_52  r2_49    vbe      vss sky130_fd_pr__res_high_po W=1 L=10

* Rd1 and Rd2 = R2 + 1/3 unit hold the P1 and P2 drains 3 to 5 mV above vbg
* at every corner and supply, and they follow vbg under the EA's offset. The
* third of a unit gives P1 and P2 a little more output conductance than P3,
* which cancels the EA's own supply term at 1.62 V. Offsets from 1/6 to 1/2 of
* a unit keep the PSRR above 53.7 dB; 0 and 2/3 fall to about 50 dB at 125 C.
XRd1_0   d1       rd1_1    vss sky130_fd_pr__res_high_po W=1 L=10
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
XRd1_43  rd1_43   rd1_44   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_44  rd1_44   rd1_45   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_45  rd1_45   rd1_46   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_46  rd1_46   rd1_47   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_47  rd1_47   rd1_48   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_48  rd1_48   rd1_49   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_49  rd1_49   rd1_50   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_50  rd1_49   rd1_50   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_51  rd1_49   rd1_50   vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_52  rd1_50   va       vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_53  rd1_50   va       vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_54  rd1_50   va       vss sky130_fd_pr__res_high_po W=1 L=10
XRd1_55  rd1_50   va       vss sky130_fd_pr__res_high_po W=1 L=10

XRd2_0   d2       rd2_1    vss sky130_fd_pr__res_high_po W=1 L=10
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
XRd2_43  rd2_43   rd2_44   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_44  rd2_44   rd2_45   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_45  rd2_45   rd2_46   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_46  rd2_46   rd2_47   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_47  rd2_47   rd2_48   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_48  rd2_48   rd2_49   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_49  rd2_49   rd2_50   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_50  rd2_49   rd2_50   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_51  rd2_49   rd2_50   vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_52  rd2_50   vb       vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_53  rd2_50   vb       vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_54  rd2_50   vb       vss sky130_fd_pr__res_high_po W=1 L=10
XRd2_55  rd2_50   vb       vss sky130_fd_pr__res_high_po W=1 L=10

* ----------------------------------------------------------------------------
* Curvature correction
* ----------------------------------------------------------------------------
* Ncorr: W 0.48, two L=20 in series (past L=20 the model has no bin), gate
* on va. About 89 nA at -40 C, 37 nA at 27 C and 7 nA at 125 C, taken from Q2.
XNc0 ve2   va nc_1  vss sky130_fd_pr__nfet_01v8 W=0.48 L=20 ad=0.139 as=0.139 pd=1.54 ps=1.54
XNc1 nc_1  va vss   vss sky130_fd_pr__nfet_01v8 W=0.48 L=20 ad=0.139 as=0.139 pd=1.54 ps=1.54

.ends sokvar_core

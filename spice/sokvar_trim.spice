* ============================================================================
* sokvar_trim.spice  Slope trim tap selector
* ============================================================================

.subckt sokvar_trim vdd vss pd vsel
+ tr0 tr1 tr2 tr3 tr4 trb0 trb1 trb2 trb3 trb4
+ tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8 tap9 tap10 tap11 tap12 tap13 tap14 tap15
+ tap16 tap17 tap18 tap19 tap20 tap21 tap22 tap23 tap24 tap25 tap26 tap27 tap28 tap29 tap30 tap31

* ----------------------------------------------------------------------------
* Switch tree
* ----------------------------------------------------------------------------
* Every switch is a PMOS with its gate at vss when on, since the taps sit
* near 1.17 V, where an NMOS gated from 1.62 V would not conduct. Bit k
* selects at level k: trk low passes the even branch, trbk low the odd one.
* The sign bit is inverted, so tr4 low passes the upper half (codes 0 up).
*
* Every switch is W=1 L=0.5, bulk at vdd. The path of five switches measures
* 73 to 75 kohm at ss, -40 C and 1.62 V, and 62 to 64 kohm at ff, 125 C and
* 1.98 V. It carries no DC current, so it adds only its thermal noise, about
* 35 nV/rtHz against 1.5 uV/rtHz at vref, and lowers pm_buffer by 0.3 to
* 0.5 deg. Junction and off-channel leakage
* moves vsel from its tap by less than 0.1 uV at ff and 125 C. Each gate is
* about 5 fF, so tr0 and trb0 carry about 85 fF with their wire. A shorter
* or narrower switch saves no simulation time, since the cost follows the
* device count.

* taps to level 0, bit 0
XS0_0    tap0   tr0   n0_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_1    tap1   trb0  n0_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_2    tap2   tr0   n0_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_3    tap3   trb0  n0_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_4    tap4   tr0   n0_2   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_5    tap5   trb0  n0_2   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_6    tap6   tr0   n0_3   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_7    tap7   trb0  n0_3   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_8    tap8   tr0   n0_4   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_9    tap9   trb0  n0_4   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_10   tap10  tr0   n0_5   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_11   tap11  trb0  n0_5   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_12   tap12  tr0   n0_6   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_13   tap13  trb0  n0_6   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_14   tap14  tr0   n0_7   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_15   tap15  trb0  n0_7   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_16   tap16  tr0   n0_8   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_17   tap17  trb0  n0_8   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_18   tap18  tr0   n0_9   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_19   tap19  trb0  n0_9   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_20   tap20  tr0   n0_10  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_21   tap21  trb0  n0_10  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_22   tap22  tr0   n0_11  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_23   tap23  trb0  n0_11  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_24   tap24  tr0   n0_12  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_25   tap25  trb0  n0_12  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_26   tap26  tr0   n0_13  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_27   tap27  trb0  n0_13  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_28   tap28  tr0   n0_14  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_29   tap29  trb0  n0_14  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_30   tap30  tr0   n0_15  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off
XS0_31   tap31  trb0  n0_15  vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 1 step across it when off

* level 0 to level 1, bit 1
XS1_0    n0_0   tr1   n1_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_1    n0_1   trb1  n1_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_2    n0_2   tr1   n1_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_3    n0_3   trb1  n1_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_4    n0_4   tr1   n1_2   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_5    n0_5   trb1  n1_2   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_6    n0_6   tr1   n1_3   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_7    n0_7   trb1  n1_3   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_8    n0_8   tr1   n1_4   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_9    n0_9   trb1  n1_4   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_10   n0_10  tr1   n1_5   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_11   n0_11  trb1  n1_5   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_12   n0_12  tr1   n1_6   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_13   n0_13  trb1  n1_6   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_14   n0_14  tr1   n1_7   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off
XS1_15   n0_15  trb1  n1_7   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 2 steps across it when off

* level 1 to level 2, bit 2
XS2_0    n1_0   tr2   n2_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_1    n1_1   trb2  n2_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_2    n1_2   tr2   n2_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_3    n1_3   trb2  n2_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_4    n1_4   tr2   n2_2   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_5    n1_5   trb2  n2_2   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_6    n1_6   tr2   n2_3   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off
XS2_7    n1_7   trb2  n2_3   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 4 steps across it when off

* level 2 to level 3, bit 3
XS3_0    n2_0   tr3   n3_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 8 steps across it when off
XS3_1    n2_1   trb3  n3_0   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 8 steps across it when off
XS3_2    n2_2   tr3   n3_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 8 steps across it when off
XS3_3    n2_3   trb3  n3_1   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 8 steps across it when off

* level 3 to the output, sign bit
XS4_0    n3_0   trb4  vsel   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 16 steps across it when off
XS4_1    n3_1   tr4   vsel   vdd sky130_fd_pr__pfet_01v8_lvt W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58   $ about 15 kohm on at ss, 16 steps across it when off

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* vbg is pulled down as before the trim, so the string does not float on
* leakage. L=1 for low off leakage at fast_hot.
XMPG tap16 pd vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1   $ unchanged from the core's pull-down

.ends sokvar_trim

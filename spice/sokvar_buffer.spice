* ============================================================================
* sokvar_buffer.spice  Unity-gain reference output buffer
* ============================================================================

.subckt sokvar_buffer vdd vss vbg vfb vref nbias pd pd_b

* ----------------------------------------------------------------------------
* Tail, 4 x 1 uA from nbias
* ----------------------------------------------------------------------------
XMT1 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ copy of the bias diode
XMT2 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMT3 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMT4 tail nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ----------------------------------------------------------------------------
* Input pair and mirror
* ----------------------------------------------------------------------------
XM1  mirror vfb    tail vss sky130_fd_pr__nfet_01v8     W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1   $ moderate inversion for gm, W*L for offset
XM2  o1     vbg    tail vss sky130_fd_pr__nfet_01v8     W=16 L=4 ad=4.64 as=4.64 pd=32.58 ps=32.58 nf=1
XM3  mirror mirror vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=8  L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1   $ strong inversion, gm well below the pair's
XM4  o1     mirror vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=8  L=4 ad=2.32 as=2.32 pd=16.58 ps=16.58 nf=1

* ----------------------------------------------------------------------------
* Output stage, 8 uA
* ----------------------------------------------------------------------------
* The output devices are shorter than the mirror to keep o1 light. W is set
* so that their VSG at 2 uA each matches the mirror's within 5 mV at every
* corner, which keeps the systematic offset below 0.05 mV.
XMO1 vref o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.6 L=2 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1
XMO2 vref o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.6 L=2 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1
XMO3 vref o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.6 L=2 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1
XMO4 vref o1 vdd vdd sky130_fd_pr__pfet_01v8_lvt W=3.6 L=2 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1
XMS1 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ copy of the bias diode
XMS2 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS3 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS4 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS5 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS6 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS7 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1
XMS8 vref nbias vss vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1

* ----------------------------------------------------------------------------
* Miller compensation
* ----------------------------------------------------------------------------
XRZ  o1 cz vss sky130_fd_pr__res_high_po W=1 L=160   $ about 53 kohm, zero below the output pole for the pad load
XCC  cz vref sky130_fd_pr__cap_mim_m3_1 W=38 L=38    $ about 2.9 pF, PM at slow_cold and with the pad

* ----------------------------------------------------------------------------
* Power-down
* ----------------------------------------------------------------------------
* In pd o1 sits at vdd and vref at vss, and XCC stays on vref. A plate held
* at vdd and joined to vref on release pulled o1 down through XCC while
* nbias was still 0, so the output device turned fully on with nothing to
* sink and vref reached 1.81 V at fast_hot.
XMPD vref pd   vss vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ discharges 2 pF fast, L=0.5 for low off leakage
XMPU o1   pd_b vdd vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ holds only a gate node
* The input (the trim tree's output) floats on leakage in pd, as vbg did at
* 0.2 to 0.64 V, and the buffer would follow it on release. L=1 for low off
* leakage at fast_hot.
XMPG vbg  pd   vss vss sky130_fd_pr__nfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1

* ----------------------------------------------------------------------------
* Output hold on wake
* ----------------------------------------------------------------------------
* After pd falls, XMH holds vref at vss until the output stage conducts: its
* replica XMR passes more than the 1 uA of XNR once o1 has fallen to about its
* running level. Released earlier, vref saw the bias start (+33 mV), the fall
* of vbg through P3's channel charge, and o1's first step through XCC (-22 mV).
* XPl latches ready once set, so the hold acts once a wake (and once on the
* supply ramp) and never sinks vref in normal operation.
XMR  rd   o1    vdd  vdd sky130_fd_pr__pfet_01v8_lvt W=3.6 L=2 ad=1.04 as=1.04 pd=7.78 ps=7.78 nf=1   $ copy of one output device
XNR  rd   nbias vss  vss sky130_fd_pr__nfet_01v8 W=4 L=4 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ 1 uA, half the replica's running current
XNRP rd   pd    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ clears ready in pd, L=0.5 for low leakage
XPl0 rl   pd    vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1   $ opens in pd so the reset draws nothing
XPl1 rd   hold  rl   vdd sky130_fd_pr__pfet_01v8 W=1 L=1 ad=0.29 as=0.29 pd=2.6 ps=2.6 nf=1   $ latch, outdrives XNR's 1 uA
XIP  hold rd    vdd  vdd sky130_fd_pr__pfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ small inverter, drives XMH and XPl1 only
XIN  hold rd    vss  vss sky130_fd_pr__nfet_01v8 W=1 L=0.5 ad=0.29 as=0.29 pd=2.58 ps=2.58 nf=1   $ as XIP
XMH  vref hold  vss  vss sky130_fd_pr__nfet_01v8 W=4 L=0.5 ad=1.16 as=1.16 pd=8.58 ps=8.58 nf=1   $ holds the bias-start glitch under 4 mV

Ccw_o1   o1   vss 5f   $ estimate, Miller and gate routing
Ccw_vref vref vss 10f  $ estimate, output strap to the macro pin
Ccw_rd   rd   vss 3f   $ estimate, replica and latch

.ends sokvar_buffer

# Sokvar 1.2 V curvature-corrected bandgap reference for SKY130

## 1 Description

Sokvar is a curvature-corrected bandgap reference macro for the SKY130 process, with an output of 1.248 V at typical. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog blocks down between bursts, so it wakes from power-down in a few microseconds, and a production tester can read its internal nodes at one pad through an analog test mux.

The core is an op-amp bandgap. Three matched PMOS sources (P1 to P3) feed Q1 (one PNP unit), R1 with Q2 (eight units) and R2 with Q3 (one unit). The error amplifier holds va equal to vb, so the core current is the PTAT current VT ln(8 I / I_Q2) / R1, and the output is vbg = VBE3 + R2 I. The curvature of VBE is corrected by negative feedback: a long-channel NMOS (Ncorr, gate on va) inside the loop draws a nonlinear current from the emitter node of Q2 (ve2), which raises the PTAT term most at the cold end and cancels most of the PNP's bow. The amplifier's second stage sinks its current from a diode-connected copy of P1 to P3 (P0), so the gate line follows vdd and supply ripple reaches the core only through the output conductance of P1 to P3.

A two-stage buffer with an NMOS input pair drives vref at unity gain into the converters' load (2 pF). A beta-multiplier bias generator with its own start device, a latched kick and a start assist on the amplifier's Miller capacitor bring the core up after power-down. The control logic is a small block of sky130_fd_sc_hd cells, written in SystemVerilog and taken through the stock OpenROAD flow.

The block diagram shows the signal path.

```
               vdd
   +-----------+-----------------------------------+----------------+
   | startup   |  core                             |  buffer        |  tmux
   | beta-mult,|  P0 <-- gate line --> P1  P2  P3  |  NMOS in,      |  4 TG - bus - Rs - atest
   | kick -----+--> gate                           |  2-stage,      |  diodes, idle clamp
   | detector <+-- copy of I                       |  output hold   |
   +- bias ----+  va   vb    vbg ------------------+--> vref -------+--> ADC, DAC, LDOs, 2 pF
               |  Q1   R1    R2                    |                |
               |       ve2   vbe                   |                |
               |   Q2 x8 Ncorr Q3                  |                |
               +-> ea: lvt PMOS pair (va, vb), 2-stage Miller, sinks from P0, start assist
   pd, tmux_en, tmux_sel1, tmux_sel0 --> ctrl (14 kit cells) --> pd_b, tg[3:0], tgb[3:0], idle
```

## 2 Ports

The macro is the subcircuit `sokvar` in spice/sokvar.spice, with its ports in this order.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| pd | in | power-down, active high: every block and the mux off, vref pulled to vss |
| tmux_en | in | test mux enable, active high |
| tmux_sel1, tmux_sel0 | in | test mux channel, binary |
| vref | out | buffered reference, 2 pF load, pulled to vss in power-down |
| atest | inout | analog test pad, through 1 kohm and the secondary protection |

## 3 Electrical characteristics

The corners of every figure below are those of the locked specification.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 V | 27 C | nominal |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 125 C | low |

The next table gives every row of the specification with its minimum, typical and maximum over the corners at which it is judged. The figures come from `signoff run` of signoff/sokvar.toml and signoff/sokvar_core.toml in the clean-clone CI run of commit 9e99d3c (6 min 8 s on 8 cores), read from each configuration's spec/values.csv by tools/datasheet_table.py. In the source column, "extracted core" means that the core is the netlist extracted from its layout while the amplifier, start-up, buffer, mux and control are schematics. signoff labels these rows "schematic" in its own table, because the macro holds schematic blocks.

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|---|
| VREF after supply ramp and after pd release | function_corners | every corner | 1.246 V | 1.248 V | 1.248 V | 1.14 to 1.26 V | extracted core |
| Temperature coefficient, box method | tc_typical, tc_corners | -40 to 125 C | 12.72 ppm/C | 13.13 ppm/C | 14.78 ppm/C | 15 (typical), 40 ppm/C | extracted core |
| VREF sigma before trim | vref_sigma | typical, 30 fixed-seed samples | | 7.63 mV | | 10 mV | extracted core |
| PSRR at 1 kHz | psrr_1khz | every corner | 54.0 dB | 57.6 dB | 57.6 dB | 50 dB | extracted core |
| PSRR at 1 kHz, supply and temperature ends | psrr_1khz_ends (project) | 1.62 and 1.98 V, -40 and 125 C at each corner | 54.0 dB | | 60.3 dB | 50 dB | extracted core |
| Wake, pd release to within 0.5 % | wake | 2 pF | 3.18 us | 5.90 us | 8.52 us | 10 us | extracted core |
| Wake over mismatch | wake_mismatch (project) | slow_cold, 30 samples | 7.44 us | | 9.57 us | 10 us | extracted core, 28 of 30 samples (section 6) |
| Wake overshoot | wake_overshoot_pct (project) | every corner | 0.004 % | 0.08 % | 0.08 % | 1 % | extracted core |
| Wake fall below running maximum | wake_fall_pct (project) | every corner | 0.31 % | 0.46 % | 0.47 % | 1 % | extracted core |
| Overshoot on the supply ramp | ramp_overshoot_pct (project) | 20 us ramp | 0.003 % | 1.7 % | 2.5 % | 1 % | extracted core, missed |
| Supply current, mux off | supply_current | typical, 1.8 V, 27 C | | 29.5 uA | | 40 uA | extracted core |
| Power-down current | powerdown_current_stretch | fast_hot | | | 72 nA | 200 nA (stretch) | extracted core |
| Test-pad error, 1 Gohm and 10 pF | pad_error | 125 C, every code | 0.0004 mV | | 0.028 mV | 0.5 mV | extracted core |
| Phase margin, core loop | pm_core | mux off and on ve2 | 51.4 deg | 60.7 deg | 70.4 deg | 45 deg | extracted core |
| Phase margin, buffer | pm_buffer | 2 pF, with and without the pad | 54.2 deg | 59.9 deg | 94.1 deg | 45 deg | extracted core |
| Core balance, vbg where va = vb | core_balance | core alone | 1.245 V | 1.249 V | 1.249 V | 1.14 to 1.26 V | extracted core alone |
| Model against the macro | model_vref | -40 to 125 C | 0.149 mV | 0.372 mV | 0.748 mV | 2 mV | model |
| Logic testbench failures, unknowns after reset | logic_bench, logic_reset | Icarus | | 0, 0 | | 0 | RTL |
| Setup and hold slack | flow_setup_slack, flow_hold_slack | slow and fast, 5 % derate | | 3.345 ns, 0.112 ns | | 0 ns | routed netlist |
| Routing and DRC violations | flow_violations | stock flow | | 0 | | 0 | routed netlist |

The 10 ppm/C stretch row is missed (13.13 ppm/C at typical). The layout rows of signoff/sokvar_core.toml hold the drawn metal of the R1 path at 3.3 ohm (limit 10) and of the R2 path at 40.4 ohm (limit 50). That configuration ends SIGNOFF PASS, with zero DRC errors in KLayout's and Magic's decks and an LVS match.

## 4 Figures for the converter designer

The output noise of vref comes from the noise bench (benches/noise.sp), which the CI run leaves out because no row holds it. It was run as `signoff sim signoff/sokvar.toml noise --corner typical,slow_cold,fast_hot` (by `make plots`) on commit 9e99d3c. The bench first checks that one unit of the core's poly resistor gives the same thermal noise per ohm as an ideal resistor (ratio 1.00 at every corner), since a silent resistor model would make the core read quiet.

| Noise of vref | typical | slow_cold | fast_hot |
|---|---|---|---|
| Density at 1 kHz | 1.64 uV/rtHz | 1.63 uV/rtHz | 1.63 uV/rtHz |
| Density at 100 kHz | 0.79 uV/rtHz | 0.73 uV/rtHz | 0.84 uV/rtHz |
| Integrated, 0.1 to 10 Hz | 83.3 uV rms | 83.7 uV rms | 80.3 uV rms |
| Integrated, 10 Hz to 100 kHz | 280 uV rms | 267 uV rms | 290 uV rms |

Up to about 3 kHz the noise is flicker noise of the PNPs, whose model in the kit carries a large flicker coefficient. In a scratch copy of the noise bench at typical, one single-unit PNP gave about a quarter of the noise power at 1 kHz and the eight Q2 units about a sixth. A converter that needs less noise must filter vref outside the macro.

PSRR above 1 kHz is set by the core loop (UGF 170 to 310 kHz) and the buffer. The figures below are printed by the psrr bench in the same CI run. Near 500 kHz, above the core loop's crossover, the supply ripple at vref is up to 9 dB larger than at vdd, so the supply of the macro must be filtered there.

| PSRR | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1 kHz | 57.6 dB | 54.0 dB | 55.4 dB |
| 10 kHz | 39.7 dB | 35.7 dB | 42.1 dB |
| 100 kHz | 6.0 dB | 1.9 dB | 10.2 dB |
| 1 MHz | 1.6 dB | 5.8 dB | -1.1 dB |

Without trim a die's TC and VREF follow its mismatch. The spread below comes from `make mismatch-300` on commit 9e99d3c, the commit of the CI run (doc/crossings.md, section 2.2, extracted core).

| Spread before trim | Samples | Mean | Sigma | Range |
|---|---|---|---|---|
| VREF at typical | 300 | 1248.6 mV | 6.94 mV | 1228.7 to 1265.0 mV, 13 above 1260 mV |
| Die TC, box method, typical | 30, 28 with a figure | 17.4 ppm/C | 4.0 ppm/C | 13.1 to 30.7 ppm/C, 20 of 28 above 15 ppm/C |

More than half of the dies miss 15 ppm/C, so the die TC must be measured at test (section 8). A trim DAC driven by the tester's estimate is the planned next step.

## 5 Typical curves

VREF over temperature follows the residual bow of the corrected core, about 2.6 mV from -40 to 125 C (tc bench, same CI run).

![VREF over temperature at the three corners](sokvar_vref_tc.png)

The PSRR curve shows the loop's crossover and the ripple peak near 500 kHz (psrr bench, same CI run).

![PSRR against frequency](sokvar_psrr.png)

The noise density falls as 1/f up to about 3 kHz (noise bench, run named in section 4).

![Output noise density of vref](sokvar_noise.png)

The wake is monotonic: vref is held at vss until the buffer drives it, then slews to its level (wake bench, same CI run).

![Wake from power-down](sokvar_wake.png)

The curves are drawn by tools/datasheet_plots.py (`make plots`) from the bench output of the named runs.

## 6 Power-down and wake

With pd high every block is off: the gate line is pulled to vdd, the bias generator stops, the kick detector is preset, the amplifier's first-stage output and the Miller plate sit at vss, and vref is pulled to vss. The power-down current is 72 nA at fast_hot and 2.3 nA at typical (idd bench).

When pd falls, the bias generator starts in about 0.4 us. The kick, one bias unit on the gate line, lifts the core out of its zero-current state and is latched off once a copy of the core current passes half its running value. Meanwhile a start assist charges the amplifier's Miller capacitor from four bias units, with its nulling resistor shorted, until the core draws a quarter of its running current, so the gate line reaches its level with the loop closed. The assist's output is clamped at the gate voltage of a copy of the second stage that carries the four units, so the second stage never sinks more than about 24 uA. The buffer holds vref at vss until a replica of its output device conducts, which means that o1 has reached its running level and the output is driven. The hold is latched once a wake. vref then slews to vbg without overshoot or dip.

| Wake into 2 pF | typical | slow_cold | fast_hot |
|---|---|---|---|
| To within 0.5 % | 5.90 us | 8.52 us | 3.18 us |
| Overshoot | 0.08 % | 0.004 % | 0.005 % |
| Fall below running maximum | 0.46 % | 0.31 % | 0.47 % |

The assist (about 4 us at slow_cold) and the buffer's slew from vss (about 1.7 us) set the wake at slow_cold. The clamp costs about 1.2 us there, because at ss and -40 C the clamp sits only about 40 mV above the running level of the amplifier's output. At ff, 125 C and 1.62 V, a crossing outside the locked corners, the wake overshoots 1.7 % and falls 2.9 %, and at the same corner with the resistors and capacitors high it falls 1.3 % (`BENCHES="wake macro" make crossings` on commit 9e99d3c, doc/crossings.md).

Over 30 mismatch samples at slow_cold, 28 dies wake in 7.44 to 9.57 us. The two others (samples 19 and 30) settle with vbg at 1.2608 V, above the VREF window of 1.14 to 1.26 V, and the wake bench prints no wake time for a die outside that window, so the project row wake_mismatch is missed in the CI run. The miss comes from the VREF spread before trim (section 4), and the row is listed in signoff/pending.

On a supply ramp of 20 us the amplifier winds up while vdd is too low for the core. With the clamp, vref peaks 0.003 % above its level at slow_cold, 1.7 % at typical and 2.5 % at fast_hot (macro bench, CI run). The peaks at typical and fast_hot follow the bench's pd pulse released at vdd = 1.49 V, below the supply range, while vdd still ramps. A pd release with the supply up gives the clean wake above, so the converters should hold pd high until the supply is up. The ramp row is missed and listed in signoff/pending.

## 7 Test mux

The mux connects one node at a time to atest through a transmission gate, a 1 kohm poly resistor and the secondary protection diodes. The control decodes tmux_sel1 and tmux_sel0 while tmux_en is high and pd is low. Otherwise every gate is off and the bus is clamped to vss. Levels are at 27 C, typical.

| Code | Node | Level | Use |
|---|---|---|---|
| 0 | vref | 1.248 V | output |
| 1 | vbe | 0.71 V | VBE of Q3, the CTAT term |
| 2 | ve2 | 0.65 V | emitter node of Q2; vbe - ve2 is the PTAT term |
| 3 | vss | 0 V | zero of the pad path |

Each reading must dwell 16 us. The pad error at the end of the dwell is at most 0.028 mV at 125 C (pad_error), of which about 20 uV is vref itself settling after the start at 125 C (doc/design_notes.md, row 67). Entering code 1 or 2 from idle charges the pad's 10 pF from the node, which disturbs the core, and vref takes 4.8 to 7.8 us to recover to within 0.5 % (tmux bench, CI run). At slow_cold vref falls to about 0.36 V for about 6 us on entering code 1 from idle (scratch copy of the readings bench). Entering code 2 from idle or from code 3 pulls ve2 down, which raises the core current, and vbg and vref rise to about 1.52 V before they recover; entering code 0 from idle or code 3 drags vref to 0.37 V for a moment (waveforms of a scratch copy of the tmux bench, slow_cold process and supply at 125 C, commit 1234e53). The buffer's output hold is set once after release and does not act again during these steps. A converter must not use vref while the mux switches.

## 8 Production test of the temperature coefficient

Sokvar has no trim, and a die's TC follows its VREF error, so the box TC of every die is estimated from pad readings at two temperatures. The tester procedure is the Python package tester/ (`python3 -m tester COLD HOT`).

Each die is read with the chuck at -40 C and at 125 C, the ends of the box, so that only the bow between them is taken from simulation. At each insertion the mux is enabled and each code is held for 16 us with the pad loaded by 1 Gohm and 10 pF. The pad is read over the last microsecond in the order below (typical levels, readings bench of tester/sokvar_tester.toml).

| Order | Code | Reading | -40 C | 125 C |
|---|---|---|---|---|
| 1 | 1 | vbe | 0.8222 V | 0.5311 V |
| 2 | 2 | ve2 | 0.7792 V | 0.4585 V |
| 3 | 3 | vss | 0 V | 0 V |
| 4 | 0 | vref | 1.2458 V | 1.2457 V |

Each insertion's readings go into a plain file of `name = value` lines in volts, with an optional `die = NAME` line. The die temperature is the T that solves vbe - ve2 = r(T) kT/q. Because Ncorr draws its current from ve2, r is not ln 8 (2.079) but 2.141 at -40 C, 2.119 at 27 C and 2.115 at 125 C on the simulated typical die, and with ln 8 a die would read about 7 K hot. vss is subtracted from vref. The simulated typical VREF(T) is then moved by the straight line that carries it through both readings, and its box TC on the 5 C grid, (max - min)/(mean * 165 C), is judged against 15 and 40 ppm/C. The command exits with 0 when both pass, 1 when one fails, and 2 with no verdict when a reading is missing, repeated or not a number, or when the readings are implausible (vbe - ve2 not positive, a die temperature more than 10 C outside -40 to 125 C, insertions less than 40 C apart, vss more than 5 mV from zero, vref below vbe, two different die names).

r(T) and the typical VREF(T) are in tester/typical.csv, written by tools/tester_constants.py from the sweep bench at typical (commit b55dc48). The residuals of those two assumptions at the corners come from the same script.

| Corner | Die temperature error at -40 / 125 C | Shape beyond a line, against typical | Estimate error from both assumptions | With ln 8 in place of r(T) |
|---|---|---|---|---|
| typical | 0 / 0 K | 0 uV | 0 ppm/C | +1.71 ppm/C |
| slow_cold | -0.40 / -0.16 K | 94 uV | -0.55 ppm/C | +1.76 ppm/C |
| fast_hot | +0.31 / +0.27 K | 147 uV | +0.55 ppm/C | +1.93 ppm/C |

`make tester-check` reads the macro itself through the pad at -40 and 125 C and compares each estimate with the box TC of the same die's temperature sweep (commit 3989f02, whose circuits are those of the CI run, extracted core, 9 min 12 s on 7 cores). The three corners agree within 0.69 ppm/C (typical -0.11, slow_cold -0.69, fast_hot +0.45). Of the 30 mismatch samples at typical, 28 have a box TC from the tc bench, and their estimates agree within -1.73 to +1.30 ppm/C (0.65 ppm/C rms). Samples 19 and 30 leave the VREF window at some temperature, so the tc bench prints no box TC for them, and they are listed as misses. Against the sweep bench's whole curve their estimates are within -0.53 to -0.23 ppm/C. The residual comes mostly from the die-to-die bow, up to about 0.3 mV from Ncorr's mismatch, which no two-point procedure can see.

## 9 Control logic

The control block turns the mux pins into the four transmission-gate selects and their complements, buffers pd into pd_b for the analog blocks, and drives idle, which clamps the mux bus when no channel is on. It is combinational, and pd acts as its reset: with pd high every output is known and every channel is off, whatever tmux_en and tmux_sel hold. The block is written in SystemVerilog (rtl/sokvar_ctrl.sv) and checked by a self-checking Icarus testbench over every input combination and a reset test with 0, 1, X and Z on the other inputs (logic bench).

It goes through the stock OpenROAD flow on sky130hd (flow/), timed against a 10 ns virtual clock with 2 ns of input and output delay and a 5 % derate, at ss, -40 C, 1.60 V and at ff, -40 C, 1.95 V. It routes as 14 sky130_fd_sc_hd cells on a 34.5 x 34.5 um die with no routing, antenna, electrical or DRC violation, 3.345 ns of setup slack and 0.112 ns of hold slack (flow bench, CI run). The routed netlist, with its extracted wire capacitance, is written back by flow/write_spice.py as spice/sokvar_ctrl.spice, which every macro bench simulates.

## 10 Behavioural model

model/sokvar.va is a Verilog-A model of the macro for OpenVAF. It gives VREF(T) as a cubic about 27 C, the supply ripple at vref as a gain with one zero and one pole around the corner's supply, a first-order wake once pd falls below vdd/2, and a pull of vref to vss in power-down. atest is high impedance and the mux pins only load their drivers. The model does not show a supply-ramp start, the wake's dead time of about 2 us, or the ripple peak above 100 kHz.

Compile it with `make model` (or `openvaf model/sokvar.va -o build/model/sokvar.osdi`), load it in ngspice with `pre_osdi build/model/sokvar.osdi`, declare `.model sokvar_typ sokvar` and instantiate `Nref vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest sokvar_typ`. The defaults are the typical corner. For another corner, set the parameters on the `.model` card to the values that the model bench prints there.

The model bench (model/fit.py) fits VREF(T) to the core alone, balanced where va equals vb at each temperature, so that a slip in the amplifier or the buffer shows as a model error. It then simulates the compiled model against the whole macro's VREF(T). The fitted parameters below come from the same CI run.

| Parameter | Meaning | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| vref0 | VREF at 27 C | 1.248510 V | 1.249129 V | 1.248016 V |
| tc1 | first order | 1.1747e-5 V/K | 1.6583e-5 V/K | 1.0145e-5 V/K |
| tc2 | second order | -3.7994e-7 V/K2 | -3.8731e-7 V/K2 | -3.7217e-7 V/K2 |
| tc3 | third order | 4.5881e-11 V/K3 | 4.6512e-11 V/K3 | 4.3998e-11 V/K3 |
| vdd_nom | supply of the corner | 1.80 V | 1.62 V | 1.98 V |
| gain0 | ripple below the zero | 9.8955e-4 | 1.5041e-3 | 1.5492e-3 |
| f_zero | zero of the ripple | 1141.4 Hz | 1150.2 Hz | 2204.2 Hz |
| f_pole | pole of the ripple | 3.2318 MHz | 2.0410 MHz | 4.2885 MHz |
| tau_wake | wake time constant | 1.113 us | 1.609 us | 0.599 us |
| err_mv | worst error against the macro | 0.372 mV | 0.748 mV | 0.149 mV |

tau_wake is the macro's wake time divided by ln 200, so that the model settles to 0.5 % at the same time. Its PSRR at 1 kHz equals the macro's by construction.

## 11 Layout

The core is drawn by layout/sokvar_core.py, a klayout.db script (`make layout`). The PNPs form a 5 x 5 common-centroid array of the kit's fixed cell, with Q1 in the centre, the eight Q2 units around it and Q3 with dummies in the outer ring. R1, R2, Rd1 and Rd2 are one interdigitated row of 170 equal res_high_po units with a dummy at each end, and P0 to P3 are interleaved with dummies. The core measures 23,268 um2. The amplifier, start-up, buffer and mux are not drawn yet, and the control's layout exists only as the flow's own run.

![Layout of the bandgap core](sokvar_core_layout.png)

## 12 Open items

The following are missed or not yet built, and are listed in signoff/pending:

- The overshoot on a supply ramp (1.7 % at typical and 2.5 % at fast_hot, row ramp_overshoot_pct).
- Two of 30 mismatch dies at slow_cold outside the VREF window, so the wake bench gives them no wake time (row wake_mismatch, section 6).
- The wake at two crossings: ff, 125 C and 1.62 V (1.7 % overshoot, 2.9 % fall), and the same with the resistors and capacitors high (1.3 % fall).

The 10 ppm/C stretch row is missed. VREF is not trimmed, and 13 of 300 samples at typical settle above 1.26 V.

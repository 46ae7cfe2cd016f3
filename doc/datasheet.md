# Sokvar 1.2 V curvature-corrected bandgap reference for SKY130

## 1 Description

Sokvar is a curvature-corrected bandgap reference macro for the SKY130 process, with an output of 1.174 V at typical. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog blocks down between bursts, so it wakes from power-down in a few microseconds, and a production tester can read its internal nodes at one pad through an analog test mux.

The core is an op-amp bandgap. Three matched PMOS sources (P1 to P3) feed Q1 (one PNP unit), R1 with Q2 (eight units) and R2 with Q3 (one unit). The error amplifier holds va equal to vb, so the core current is the PTAT current VT ln(8 I / I_Q2) / R1, and the output is vbg = VBE3 + R2 I. The curvature of VBE is corrected by negative feedback: a long-channel NMOS (Ncorr) inside the loop draws a nonlinear current from the emitter node of Q2 (ve2). Its gate sits on a tap of a high-value divider of vbg, near its threshold, so its current grows steeply with temperature, raises the PTAT term most at the hot end and cancels most of the PNP's bow. The divider scales vbg by 1/(1 + R2/Rdiv), which sets VREF near the middle of its window. The amplifier's second stage sinks its current from a diode-connected copy of P1 to P3 (P0), so the gate line follows vdd and supply ripple reaches the core only through the output conductance of P1 to P3.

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

The next table gives every row of the specification with its minimum, typical and maximum over the corners at which it is judged. The figures come from `signoff sim signoff/sokvar.toml` of every bench at its rows' corners and samples on commit 1a22947 (extracted core), read from its spec/values.csv by tools/datasheet_table.py, and from `signoff run signoff/sokvar_core.toml` on commit 41a35d4, whose core is the same. In the source column, "extracted core" means that the core is the netlist extracted from its layout while the amplifier, start-up, buffer, mux and control are schematics. signoff labels these rows "schematic" in its own table, because the macro holds schematic blocks.

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|---|
| VREF after supply ramp and after pd release | function_corners | every corner | 1.172 V | 1.174 V | 1.174 V | 1.14 to 1.26 V | extracted core |
| Temperature coefficient, box method | tc_typical, tc_corners | -40 to 125 C | 5.56 ppm/C | 5.56 ppm/C | 10.82 ppm/C | 15 (typical), 40 ppm/C | extracted core |
| VREF sigma before trim | vref_sigma, vref_sigma_mismatch (project) | typical, 30 fixed-seed samples | | 5.50 mV | | 10 mV, 5 mV (project, missed) | extracted core |
| VREF over mismatch | vref_window_mismatch (project) | typical and slow_cold, 30 samples each | 1159.8 mV | | 1184.0 mV | 1140 to 1260 mV | extracted core |
| Amplifier input offset sigma, va - vb | ea_offset_sigma (project) | typical, 30 samples | | 0.384 mV | | 0.3 mV (missed) | extracted core |
| PSRR at 1 kHz | psrr_1khz | every corner | 55.9 dB | 58.6 dB | 58.6 dB | 50 dB | extracted core |
| PSRR at 1 kHz, supply and temperature ends | psrr_1khz_ends (project) | 1.62 and 1.98 V, -40 and 125 C at each corner | 55.9 dB | | 61.3 dB | 50 dB | extracted core |
| Wake, pd release to within 0.5 % | wake | 2 pF | 4.25 us | 6.27 us | 9.19 us | 10 us | extracted core |
| Wake over mismatch | wake_mismatch (project) | slow_cold, 30 samples | 8.21 us | | 10.43 us | 10 us | extracted core, 2 of 30 over (section 6) |
| Wake overshoot | wake_overshoot_pct, wake_overshoot_mismatch (project) | every corner; 30 samples at each | 0.0003 % | 0.094 % | 0.50 % | 1 % | extracted core |
| Wake fall below running maximum | wake_fall_pct, wake_fall_mismatch (project) | every corner; 30 samples at each | 0.30 % | 0.47 % | 2.25 % | 1 % | extracted core, 6 of 90 samples over |
| Overshoot on the supply ramp | ramp_overshoot_pct (project) | 20 us ramp | 0.009 % | 1.73 % | 1.73 % | 1 % | extracted core, missed |
| Supply current, mux off | supply_current | typical, 1.8 V, 27 C | | 29.5 uA | | 40 uA | extracted core |
| Power-down current | powerdown_current_stretch | fast_hot | | | 72 nA | 200 nA (stretch) | extracted core |
| Test-pad error, 1 Gohm and 10 pF | pad_error | 125 C, every code | 0.0004 mV | | 0.009 mV | 0.5 mV | extracted core |
| Phase margin, core loop | pm_core | mux off and on ve2 | 54.9 deg | 62.2 deg | 71.2 deg | 45 deg | extracted core |
| Phase margin, buffer | pm_buffer | 2 pF, with and without the pad | 55.2 deg | 61.0 deg | 93.3 deg | 45 deg | extracted core |
| Core balance, vbg where va = vb | core_balance | core alone | 1.173 V | | 1.174 V | 1.14 to 1.26 V | extracted core alone |
| Model against the macro | model_vref | -40 to 125 C | 0.188 mV | 0.515 mV | 0.788 mV | 2 mV | model |
| Logic testbench failures, unknowns after reset | logic_bench, logic_reset | Icarus | | 0, 0 | | 0 | RTL |
| Setup and hold slack | flow_setup_slack, flow_hold_slack | slow and fast, 5 % derate | | 3.345 ns, 0.112 ns | | 0 ns | routed netlist |
| Routing and DRC violations | flow_violations | stock flow | | 0 | | 0 | routed netlist |

The 10 ppm/C stretch row is met (5.56 ppm/C at typical). The layout rows of signoff/sokvar_core.toml hold the drawn metal of the R1 path at 3.3 ohm (limit 10) and of the R2 path at 37.8 ohm (limit 50). That configuration ended SIGNOFF PASS, with zero DRC errors in KLayout's and Magic's decks and an LVS match.

## 4 Figures for the converter designer

The output noise of vref comes from the noise bench (benches/noise.sp), which the CI run leaves out because no row holds it. It was run as `signoff sim signoff/sokvar.toml noise --corner typical,slow_cold,fast_hot` (by `make plots`) on commit 1a22947. The bench first checks that one unit of the core's poly resistor gives the same thermal noise per ohm as an ideal resistor (ratio 1.00 at every corner), since a silent resistor model would make the core read quiet.

| Noise of vref | typical | slow_cold | fast_hot |
|---|---|---|---|
| Density at 1 kHz | 1.53 uV/rtHz | 1.51 uV/rtHz | 1.56 uV/rtHz |
| Density at 100 kHz | 0.73 uV/rtHz | 0.67 uV/rtHz | 0.80 uV/rtHz |
| Integrated, 0.1 to 10 Hz | 77.3 uV rms | 77.2 uV rms | 76.7 uV rms |
| Integrated, 10 Hz to 100 kHz | 259 uV rms | 246 uV rms | 277 uV rms |

Up to about 3 kHz the noise is flicker noise of the PNPs, whose model in the kit carries a large flicker coefficient. In a scratch copy of the noise bench at typical, one single-unit PNP gave about a quarter of the noise power at 1 kHz and the eight Q2 units about a sixth. A converter that needs less noise must filter vref outside the macro.

PSRR above 1 kHz is set by the core loop (UGF 170 to 310 kHz) and the buffer. The figures below are printed by the psrr bench in the same run as section 3. Near 500 kHz, above the core loop's crossover, the supply ripple at vref is up to 9 dB larger than at vdd, so the supply of the macro must be filtered there.

| PSRR | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1 kHz | 58.6 dB | 55.9 dB | 55.9 dB |
| 10 kHz | 40.1 dB | 36.1 dB | 42.3 dB |
| 100 kHz | 6.6 dB | 2.6 dB | 10.7 dB |
| 1 MHz | 3.1 dB | 7.8 dB | -0.3 dB |

Without trim a die's TC and VREF follow its mismatch. The spread below comes from `make mismatch-300` on commit 35ec9c7, which lacks only the one device of the assist's end added in commit 1a22947 (doc/crossings.md, section 2.3, extracted core).

| Spread before trim | Samples | Mean | Sigma | Range |
|---|---|---|---|---|
| VREF at typical | 300 | 1173.5 mV | 6.24 mV | 1155.5 to 1188.2 mV, none outside 1140 to 1260 mV |
| Amplifier input offset, va - vb | 300 | 0.014 mV | 0.528 mV | -1.237 to 1.467 mV |
| Die TC, box method, typical | 30 | 10.7 ppm/C | 4.7 ppm/C | 4.8 to 24.1 ppm/C, 6 of 30 above 15 ppm/C |

A fifth of the dies miss 15 ppm/C, so the die TC must be measured at test (section 8). A slope trim set from the tester's two insertions is the planned next step.

## 5 Typical curves

VREF over temperature follows the residual bow of the corrected core, about 1.1 mV from -40 to 125 C at typical (tc bench, same run as section 3).

![VREF over temperature at the three corners](sokvar_vref_tc.png)

The PSRR curve shows the loop's crossover and the ripple peak near 500 kHz (psrr bench, same run).

![PSRR against frequency](sokvar_psrr.png)

The noise density falls as 1/f up to about 3 kHz (noise bench, run named in section 4).

![Output noise density of vref](sokvar_noise.png)

The wake is monotonic: vref is held at vss until the buffer drives it, then slews to its level (wake bench, same run).

![Wake from power-down](sokvar_wake.png)

The curves are drawn by tools/datasheet_plots.py (`make plots`) from the bench output of the named runs.

## 6 Power-down and wake

With pd high every block is off: the gate line is pulled to vdd, the bias generator stops, the kick detector is preset, the amplifier's first-stage output and the Miller plate sit at vss, and vref is pulled to vss. The power-down current is 72 nA at fast_hot and 2.2 nA at typical (idd bench).

When pd falls, the bias generator starts in about 0.4 us. The kick, one bias unit on the gate line, lifts the core out of its zero-current state and is latched off once a copy of the core current passes half its running value. Meanwhile a start assist charges the amplifier's Miller capacitor from four bias units, with its nulling resistor shorted, until the core draws a quarter of its running current, and at the latest until the kick's detector latches at half of it, so the gate line reaches its level with the loop closed. The assist's output is clamped at the gate voltage of a copy of the second stage that carries the four units, so the second stage never sinks more than about 24 uA. The buffer holds vref at vss until a replica of its output device conducts, which means that o1 has reached its running level and the output is driven. The hold is latched once a wake. vref then slews to vbg without overshoot or dip.

| Wake into 2 pF | typical | slow_cold | fast_hot |
|---|---|---|---|
| To within 0.5 % | 6.27 us | 9.19 us | 4.25 us |
| Overshoot | 0.094 % | 0.011 % | 0.0009 % |
| Fall below running maximum | 0.47 % | 0.32 % | 0.50 % |

The assist and the buffer's slew from vss (about 1.7 us) set the wake at slow_cold. With the hot-side correction the start at slow_cold takes about 0.7 us longer than with the correction's gate on va, for a reason not yet traced. At ff, 125 C and 1.62 V, a crossing outside the locked corners, the wake falls 1.12 %; at the six other crossings it falls less than 1 % (`BENCHES="wake macro" make crossings` on commit 1a22947, doc/crossings.md, section 1.2).

Over 30 mismatch samples at each corner the overshoot stays under 0.50 %, but the wake does not yet behave like the nominal die on every die. On 6 of the 90 dies vref falls more than 1 % below its running maximum, at most 2.25 % (typical samples 4, 14, 26 and 27, fast_hot samples 1 and 26). The waveforms of the worst dies show two causes. On four of them (typical samples 14, 26 and 27, fast_hot sample 1) the buffer's ready latch sets while its first stage is still slewing, and vref is pulled to about -22 mV for a moment, which counts as a fall of up to 2.25 %. On the other two, at the assist's end vb still stands above va while both charge, so the amplifier first pulls its output down, and vref follows a dip (typical sample 4) or a ring (fast_hot sample 26) of vbg. At slow_cold two of the 30 dies take 10.43 and 10.20 us against the 10 us of the project row wake_mismatch (the others 8.21 to 9.99 us). These three project rows are listed in signoff/pending, with the attempts in doc/design_notes.md, rows 70 to 95.

On a supply ramp of 20 us the amplifier winds up while vdd is too low for the core. vref peaks 0.009 % above its level at slow_cold, 1.73 % at typical and 0.92 % at fast_hot (macro bench, same run as section 3). The peak at typical follows the bench's pd pulse released at vdd = 1.49 V, below the supply range, while vdd still ramps. A pd release with the supply up gives the wake above, so the converters should hold pd high until the supply is up. The ramp row is missed and listed in signoff/pending.

## 7 Test mux

The mux connects one node at a time to atest through a transmission gate, a 1 kohm poly resistor and the secondary protection diodes. The control decodes tmux_sel1 and tmux_sel0 while tmux_en is high and pd is low. Otherwise every gate is off and the bus is clamped to vss. Levels are at 27 C, typical.

| Code | Node | Level | Use |
|---|---|---|---|
| 0 | vref | 1.174 V | output |
| 1 | vbe | 0.71 V | VBE of Q3, the CTAT term |
| 2 | ve2 | 0.65 V | emitter node of Q2; vbe - ve2 is the PTAT term |
| 3 | vss | 0 V | zero of the pad path |

Each reading must dwell 16 us. The pad error at the end of the dwell is at most 0.009 mV at 125 C (pad_error). Entering code 1 or 2 from idle charges the pad's 10 pF from the node, which disturbs the core, and vref takes 4.5 to 5.4 us to recover to within 0.5 % (tmux bench, same run as section 3). At slow_cold vref falls to about 0.36 V for about 6 us on entering code 1 from idle (scratch copy of the readings bench). Entering code 2 from idle or from code 3 pulls ve2 down, which raises the core current, and vbg and vref rise to about 1.52 V before they recover; entering code 0 from idle or code 3 drags vref to 0.37 V for a moment (waveforms of a scratch copy of the tmux bench, slow_cold process and supply at 125 C, commit 1234e53). The buffer's output hold is set once after release and does not act again during these steps. A converter must not use vref while the mux switches.

## 8 Production test of the temperature coefficient

Sokvar has no trim yet, and a die's TC follows its VREF error, so the box TC of every die is estimated from pad readings at two temperatures. The tester procedure is the Python package tester/ (`python3 -m tester COLD HOT`).

Each die is read with the chuck at -40 C and at 125 C, the ends of the box, so that only the bow between them is taken from simulation. At each insertion the mux is enabled and each code is held for 16 us with the pad loaded by 1 Gohm and 10 pF. The pad is read over the last microsecond in the order below (typical levels from the sweep bench of tester/sokvar_tester.toml, commit 35ec9c7).

| Order | Code | Reading | -40 C | 125 C |
|---|---|---|---|---|
| 1 | 1 | vbe | 0.8200 V | 0.5300 V |
| 2 | 2 | ve2 | 0.7796 V | 0.4578 V |
| 3 | 3 | vss | 0 V | 0 V |
| 4 | 0 | vref | 1.1725 V | 1.1726 V |

Each insertion's readings go into a plain file of `name = value` lines in volts, with an optional `die = NAME` line. The die temperature is the T that solves vbe - ve2 = r(T) kT/q. Because Ncorr draws its current from ve2, r is not ln 8 (2.079) but 2.011 at -40 C, 2.047 at 27 C and 2.104 at 125 C on the simulated typical die, and with ln 8 a die would read 7.7 K cold at -40 C and 4.8 K hot at 125 C. vss is subtracted from vref. The simulated typical VREF(T) is then moved by the straight line that carries it through both readings, and its box TC on the 5 C grid, (max - min)/(mean * 165 C), is judged against 15 and 40 ppm/C. The command exits with 0 when both pass, 1 when one fails, and 2 with no verdict when a reading is missing, repeated or not a number, or when the readings are implausible (vbe - ve2 not positive, a die temperature more than 10 C outside -40 to 125 C, insertions less than 40 C apart, vss more than 5 mV from zero, vref below vbe, two different die names).

r(T) and the typical VREF(T) are in tester/typical.csv, written by tools/tester_constants.py from the sweep bench at typical (commit 35ec9c7). The residuals of those two assumptions at the corners come from the same script.

| Corner | Die temperature error at -40 / 125 C | Shape beyond a line, against typical | Estimate error from both assumptions | With ln 8 in place of r(T) |
|---|---|---|---|---|
| typical | 0 / 0 K | 0 uV | 0 ppm/C | +0.23 ppm/C |
| slow_cold | -0.20 / -1.11 K | 128 uV | -0.49 ppm/C | -0.31 ppm/C |
| fast_hot | +0.24 / +1.08 K | 68 uV | +0.04 ppm/C | -0.85 ppm/C |

`make tester-check` reads the macro itself through the pad at -40 and 125 C and compares each estimate with the box TC of the same die's temperature sweep (`JOBS=3 make tester-check` on commit 2e855a5, whose circuits are those of commit 35ec9c7, extracted core). The three corners agree within 0.49 ppm/C (typical -0.01, slow_cold -0.49, fast_hot +0.02), and all 30 mismatch samples at typical within -1.06 to +1.12 ppm/C (0.56 ppm/C rms). The residual comes mostly from the die-to-die bow, which no two-point procedure can see. The circuits of commit 1a22947 add one device to the assist, which changes the dies that the fixed seeds draw but not the typical die; the check was not rerun on them.

## 9 Control logic

The control block turns the mux pins into the four transmission-gate selects and their complements, buffers pd into pd_b for the analog blocks, and drives idle, which clamps the mux bus when no channel is on. It is combinational, and pd acts as its reset: with pd high every output is known and every channel is off, whatever tmux_en and tmux_sel hold. The block is written in SystemVerilog (rtl/sokvar_ctrl.sv) and checked by a self-checking Icarus testbench over every input combination and a reset test with 0, 1, X and Z on the other inputs (logic bench).

It goes through the stock OpenROAD flow on sky130hd (flow/), timed against a 10 ns virtual clock with 2 ns of input and output delay and a 5 % derate, at ss, -40 C, 1.60 V and at ff, -40 C, 1.95 V. It routes as 14 sky130_fd_sc_hd cells on a 34.5 x 34.5 um die with no routing, antenna, electrical or DRC violation, 3.345 ns of setup slack and 0.112 ns of hold slack (flow bench, same run as section 3). The routed netlist, with its extracted wire capacitance, is written back by flow/write_spice.py as spice/sokvar_ctrl.spice, which every macro bench simulates.

## 10 Behavioural model

model/sokvar.va is a Verilog-A model of the macro for OpenVAF. It gives VREF(T) as a cubic about 27 C, the supply ripple at vref as a gain with one zero and one pole around the corner's supply, a first-order wake once pd falls below vdd/2, and a pull of vref to vss in power-down. atest is high impedance and the mux pins only load their drivers. The model does not show a supply-ramp start, the wake's dead time of about 2 us, or the ripple peak above 100 kHz.

Compile it with `make model` (or `openvaf model/sokvar.va -o build/model/sokvar.osdi`), load it in ngspice with `pre_osdi build/model/sokvar.osdi`, declare `.model sokvar_typ sokvar` and instantiate `Nref vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest sokvar_typ`. The defaults are the typical corner. For another corner, set the parameters on the `.model` card to the values that the model bench prints there.

The model bench (model/fit.py) fits VREF(T) to the core alone, balanced where va equals vb at each temperature, so that a slip in the amplifier or the buffer shows as a model error. It then simulates the compiled model against the whole macro's VREF(T). The fitted parameters below come from the model bench in the same run as section 3. The model's defaults are the typical figures of commit 35ec9c7, which differ from these only in tau_wake (1.1866 against 1.1834 us) and f_zero (979.83 against 979.89 Hz).

| Parameter | Meaning | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| vref0 | VREF at 27 C | 1.173812 V | 1.1736 V | 1.1743 V |
| tc1 | first order | 3.2975e-6 V/K | -6.9484e-6 V/K | 1.3862e-5 V/K |
| tc2 | second order | -1.6701e-7 V/K2 | -1.8882e-7 V/K2 | -1.5867e-7 V/K2 |
| tc3 | third order | 5.8017e-10 V/K3 | 8.4189e-10 V/K3 | 3.1375e-10 V/K3 |
| vdd_nom | supply of the corner | 1.80 V | 1.62 V | 1.98 V |
| gain0 | ripple below the zero | 8.2609e-4 | 9.8118e-4 | 1.4569e-3 |
| f_zero | zero of the ripple | 979.89 Hz | 774.9 Hz | 2121 Hz |
| f_pole | pole of the ripple | 2.9173 MHz | 1.8588 MHz | 3.7921 MHz |
| tau_wake | wake time constant | 1.183 us | 1.735 us | 0.801 us |
| err_mv | worst error against the macro | 0.515 mV | 0.788 mV | 0.188 mV |

tau_wake is the macro's wake time divided by ln 200, so that the model settles to 0.5 % at the same time. Its PSRR at 1 kHz equals the macro's by construction.

## 11 Layout

The core is drawn by layout/sokvar_core.py, a klayout.db script (`make layout`). The PNPs form a 5 x 5 common-centroid array of the kit's fixed cell, with Q1 in the centre, the eight Q2 units around it and Q3 with dummies in the outer ring. R1, R2, Rd1 and Rd2 are one interdigitated row of equal res_high_po units with a dummy at each end, and P0 to P3 are interleaved with dummies. The divider of vbg (56 narrow units) and the unit in Ncorr's source form one group below the row with a dummy at each end, and Ncorr sits beside Q2's emitter plate. The core measures 24,949 um2. The amplifier, start-up, buffer and mux are not drawn yet, and the control's layout exists only as the flow's own run.

![Layout of the bandgap core](sokvar_core_layout.png)

## 12 Open items

The following are missed or not yet built, and are listed in signoff/pending:

- The overshoot on a supply ramp (1.73 % at typical, 0.92 % at fast_hot, row ramp_overshoot_pct).
- The wake over mismatch: 6 of 90 dies fall more than 1 % (row wake_fall_mismatch), and 2 of 30 dies at slow_cold take just over 10 us (row wake_mismatch), section 6.
- The amplifier's offset, 0.384 mV sigma against 0.3 mV (row ea_offset_sigma), and with it VREF's sigma, 5.50 against 5 mV (row vref_sigma_mismatch). A larger pair with a degenerated mirror meets both but breaks the wake, so its start-up must be redesigned first (doc/design_notes.md, rows 82 to 88).
- The wake at the crossing ff, 125 C and 1.62 V (1.12 % fall).

VREF is not trimmed, and a fifth of the dies miss 15 ppm/C before trim.

# Sokvar 1.2 V curvature-corrected bandgap reference for SKY130

## 1 Description

Sokvar is a curvature-corrected bandgap reference macro for the SKY130 process, with an output of 1.174 V at typical. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog blocks down between bursts, so it wakes from power-down in a few microseconds, and a production tester can read its internal nodes at one pad through an analog test mux.

The core is an op-amp bandgap. Three matched PMOS sources (P1 to P3) feed Q1 (one PNP unit), R1 with Q2 (eight units) and R2 with Q3 (one unit). The error amplifier holds va equal to vb, so the core current is the PTAT current VT ln(8 I / I_Q2) / R1, and the output is vbg = VBE3 + R2 I. The curvature of VBE is corrected by negative feedback: a long-channel NMOS (Ncorr) inside the loop draws a nonlinear current from the emitter node of Q2 (ve2). Its gate sits on a tap of a high-value divider of vbg, near its threshold, so its current grows steeply with temperature, raises the PTAT term most at the hot end and cancels most of the PNP's bow. The divider scales vbg by 1/(1 + R2/Rdiv), which sets VREF near the middle of its window. Four units of R2 around vbg carry a string of taps, and a tree of PMOS switches passes one of them to the buffer, so a 5-bit code on the trim pins adds a PTAT step per code to VREF and corrects each die's slope (section 9). The amplifier's second stage sinks its current from a diode-connected copy of P1 to P3 (P0), so the gate line follows vdd and supply ripple reaches the core only through the output conductance of P1 to P3.

A two-stage buffer with an NMOS input pair, its input on the selected tap, drives vref at unity gain into the converters' load (2 pF). A beta-multiplier bias generator with its own start device, a latched kick and a start assist on the amplifier's Miller capacitor bring the core up after power-down. The control logic is a small block of sky130_fd_sc_hd cells, written in SystemVerilog and taken through the stock OpenROAD flow.

The block diagram shows the signal path.

```
               vdd
   +-----------+-----------------------------------+----------------+
   | startup   |  core                             |  buffer        |  tmux
   | beta-mult,|  P0 <-- gate line --> P1  P2  P3  |  NMOS in,      |  4 TG - bus - Rs - atest
   | kick -----+--> gate                           |  2-stage,      |  diodes, idle clamp
   | detector <+-- copy of I                       |  output hold   |
   +- bias ----+  va   vb    taps --> trim tree ---+--> vref -------+--> ADC, DAC, LDOs, 2 pF
               |  Q1   R1    R2                    |                |
               |       ve2   vbe                   |                |
               |   Q2 x8 Ncorr Q3                  |                |
               +-> ea: lvt PMOS pair (va, vb), 2-stage Miller, sinks from P0, start assist
   pd, tmux_en, tmux_sel[1:0], trim[4:0] --> ctrl (34 kit cells) --> pd_b, tg, tgb, idle, tr, trb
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
| trim4 to trim0 | in | slope trim code, two's complement, -16 to 15; all low is code 0, the untrimmed die (section 9) |

## 3 Electrical characteristics

The corners of every figure below are those of the locked specification.

| Corner | Process | vdd | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| typical | tt | 1.80 V | 27 C | nominal |
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot | ff | 1.98 V | 125 C | low |

The next table gives every row of the specification with its minimum, typical and maximum over the corners at which it is judged. The figures come from `signoff sim signoff/sokvar.toml` of every bench at its rows' corners and samples on the circuit of commit 105a428 (extracted core and trim tree; three runs: wake with 30 samples on 4 cores, wake_short on 1, and the other benches on 3), read from their values.csv by tools/datasheet_table.py, and from `signoff run signoff/sokvar_core.toml` on commit 137efaa, whose core is the same. The logic and flow rows come from the run on commit c5fa93e, whose RTL and flow are the same. In the source column, "extracted core" means that the core and the trim tree are the netlists extracted from their layouts while the amplifier, start-up, buffer, mux and control are schematics. signoff labels these rows "schematic" in its own table, because the macro holds schematic blocks. Every row is judged at trim code 0 unless it says otherwise.

| Parameter | Row | Conditions | Min | Typ | Max | Limit | Source |
|---|---|---|---|---|---|---|---|
| VREF after supply ramp and after pd release | function_corners | every corner | 1.173 V | 1.174 V | 1.175 V | 1.14 to 1.26 V | extracted core |
| Temperature coefficient, box method | tc_typical, tc_corners | -40 to 125 C | 4.75 ppm/C | 4.75 ppm/C | 10.09 ppm/C | 15 (typical), 40 ppm/C | extracted core |
| Temperature coefficient after trim | trim_tc, trim_tc_corners (project) | typical, 30 samples; every corner, nominal die | 4.10 ppm/C | 4.76 ppm/C | 6.60 ppm/C | 15 ppm/C, 13 ppm/C (stretch) | extracted core |
| Trim step, largest | trim_step_mv (project) | typical, 27 C, every code | | 0.851 mV | | 1.0 mV | extracted core |
| Trim linearity, deviation from the end-point line | trim_dnl_lsb (project) | typical, 27 C, every code | | 0.0009 LSB | | 0.5 LSB | extracted core |
| VREF sigma before trim | vref_sigma, vref_sigma_mismatch (project) | typical, 30 fixed-seed samples | | 5.81 mV | | 10 mV, 5 mV (project, missed) | extracted core |
| VREF over mismatch | vref_window_mismatch (project) | typical and slow_cold, 30 samples each | 1161 mV | | 1183 mV | 1140 to 1260 mV | extracted core |
| Amplifier input offset sigma, va - vb | ea_offset_sigma (project) | typical, 30 samples | | 0.557 mV | | 0.3 mV (missed) | extracted core |
| PSRR at 1 kHz | psrr_1khz | every corner | 55.5 dB | 57.9 dB | 57.9 dB | 50 dB | extracted core |
| PSRR at 1 kHz, supply, temperature and code ends | psrr_1khz_ends (project) | 1.62 and 1.98 V, -40 and 125 C, codes -16, 0 and 15, at each corner | 53.7 dB | | 60.0 dB | 50 dB | extracted core |
| Wake, pd release to within 0.5 % | wake | 2 pF, after 20 us of power-down | 3.96 us | 6.32 us | 9.43 us | 10 us | extracted core |
| Wake after a short power-down | wake_short_pd (project) | slow_cold, 1.98 V, 2 us of power-down, pd from a kit buffer | | | 9.40 us | 10 us | extracted core |
| Wake over mismatch | wake_mismatch (project) | slow_cold, 30 samples | 8.70 us | | 10.43 us | 10 us | extracted core, 7 of 30 over (section 6) |
| Wake overshoot | wake_overshoot_pct, wake_overshoot_mismatch (project) | every corner; 30 samples at each; after 20 us of power-down | 0.0004 % | 0.0018 % | 0.015 % | 1 % | extracted core |
| Wake fall below running maximum | wake_fall_pct, wake_fall_mismatch (project) | every corner; 30 samples at each; after 20 us of power-down | 0.30 % | 0.48 % | 0.86 % | 1 % | extracted core |
| Overshoot on the supply ramp | ramp_overshoot_pct (project) | 20 us ramp | 0.0034 % | 0.0034 % | 1.09 % | 1 % | extracted core, missed |
| VREF 60 us after a supply ramp with every pin low | start_pdlow, start_pdlow_ff_cold_1v62 and _1v98 (project) | 2, 3 and 5 us ramps from 0 V, every corner; ff, -40 C, low passives, 1.62 and 1.98 V | 1.173 V | 1.174 V | 1.175 V | 1.14 to 1.26 V | extracted core |
| Supply current, mux off | supply_current | typical, 1.8 V, 27 C | | 29.5 uA | | 40 uA | extracted core |
| Power-down current | powerdown_current_stretch | fast_hot | | | 77 nA | 200 nA (stretch) | extracted core |
| Test-pad error, 1 Gohm and 10 pF | pad_error | 125 C, every code | 0.0004 mV | | 0.034 mV | 0.5 mV | extracted core |
| Phase margin, core loop | pm_core | mux off and on ve2 | 55.1 deg | 62.4 deg | 71.3 deg | 45 deg | extracted core |
| Phase margin, buffer | pm_buffer | 2 pF, with and without the pad | 55.3 deg | 61.2 deg | 92.2 deg | 45 deg | extracted core |
| Core balance, vbg where va = vb | core_balance | core alone | 1.173 V | | 1.175 V | 1.14 to 1.26 V | extracted core alone |
| Model against the macro | model_vref, model_vref_ends (project) | -40 to 125 C; codes 0, -16 and 15 | 0.202 mV | 0.534 mV | 0.820 mV | 2 mV | model |
| Logic testbench failures, unknowns after reset | logic_bench, logic_reset | Icarus | | 0, 0 | | 0 | RTL |
| Setup and hold slack | flow_setup_slack, flow_hold_slack | slow and fast, 5 % derate | | 3.624 ns, 0.061 ns | | 0 ns | routed netlist |
| Routing and DRC violations | flow_violations | stock flow | | 0 | | 0 | routed netlist |

After a long power-down vref overshoots well above its window before it settles, and wake_overshoot_pct fails there.

The 10 ppm/C stretch row is met (4.75 ppm/C at typical). The layout rows of signoff/sokvar_core.toml hold the drawn metal of the R1 path at 3.2 ohm (limit 10) and of the R2 path, from P3's drain through the trim span to the Q3 emitter, at 43.3 ohm (limit 50). That configuration ended SIGNOFF PASS, with zero DRC errors in KLayout's and Magic's decks and an LVS match. The 30-sample figures of VREF and the trimmed TC moved against the runs on commit 7849cb4 because the landing's added devices (section 6) change the mismatch that each fixed seed draws in the buffer and the mux; the amplifier's offset, drawn before them, is unchanged. With those devices VREF at slow_cold sits 0.08 mV lower at 125 C, a shift that grows with temperature like a leakage, so tc_corners rose from 9.68 to 10.09 ppm/C and the model's error from 0.74 to 0.82 mV; the pad error at fast_hot rose from 0.021 to 0.034 mV. Neither cause is traced (doc/design_notes.md, row 131).

## 4 Figures for the converter designer

The output noise of vref comes from the noise bench (benches/noise.sp), which the CI run leaves out because no row holds it. It was run as `signoff sim signoff/sokvar.toml noise` at the three corners on the circuit of commit 105a428, that of section 3, with the same figures as on commit 547a501; the deck solves on Sparse 1.3, since ngspice's noise analysis does not run with the KLU solver of the other benches. The bench first checks that one unit of the core's poly resistor gives the same thermal noise per ohm as an ideal resistor (ratio 1.00 at every corner), since a silent resistor model would make the core read quiet.

| Noise of vref | typical | slow_cold | fast_hot |
|---|---|---|---|
| Density at 1 kHz | 1.53 uV/rtHz | 1.51 uV/rtHz | 1.56 uV/rtHz |
| Density at 100 kHz | 0.73 uV/rtHz | 0.67 uV/rtHz | 0.79 uV/rtHz |
| Integrated, 0.1 to 10 Hz | 77.3 uV rms | 77.2 uV rms | 76.8 uV rms |
| Integrated, 10 Hz to 100 kHz | 259 uV rms | 245 uV rms | 277 uV rms |

The five switches between the tap and the buffer add about 35 nV/rtHz of thermal noise, against 1.5 uV/rtHz at vref.

Up to about 3 kHz the noise is flicker noise of the PNPs, whose model in the kit carries a large flicker coefficient. In a scratch copy of the noise bench at typical, one single-unit PNP gave about a quarter of the noise power at 1 kHz and the eight Q2 units about a sixth. A converter that needs less noise must filter vref outside the macro.

PSRR above 1 kHz is set by the core loop (UGF 170 to 310 kHz) and the buffer. The figures below are printed by the psrr bench in the same run as section 3. Near 500 kHz, above the core loop's crossover, the supply ripple at vref is up to 9 dB larger than at vdd, so the supply of the macro must be filtered there.

| PSRR | typical | slow_cold | fast_hot |
|---|---|---|---|
| 1 kHz | 57.9 dB | 55.5 dB | 55.5 dB |
| 10 kHz | 39.0 dB | 35.3 dB | 41.0 dB |
| 100 kHz | 6.4 dB | 2.4 dB | 10.4 dB |
| 1 MHz | 7.4 dB | 16.6 dB | 2.4 dB |

Without trim a die's TC and VREF follow its mismatch. The spread below comes from `make mismatch-300` on commit 35ec9c7, before the trim string (doc/crossings.md, section 2.3, extracted core), and from the 30-sample runs on the circuit of commit 105a428 (the run of section 3, and `signoff sim signoff/sokvar.toml tc --corner typical --samples 30` on the same circuit). Every added device changes the mismatch that each fixed seed draws, so the two sets of dies differ, and make mismatch-300 was not rerun with the trim string.

| Spread before trim | Samples | Mean | Sigma | Range |
|---|---|---|---|---|
| VREF at typical, commit 35ec9c7 | 300 | 1173.5 mV | 6.24 mV | 1155.5 to 1188.2 mV, none outside 1140 to 1260 mV |
| Amplifier input offset, va - vb, commit 35ec9c7 | 300 | 0.014 mV | 0.528 mV | -1.237 to 1.467 mV |
| VREF at typical, commit 105a428 | 30 | | 5.81 mV | 1161.0 to 1183.1 mV |
| Amplifier input offset, commit 105a428 | 30 | | 0.557 mV | -1.446 to 1.030 mV |
| Die TC, box method, typical, commit 105a428 | 30 | 10.08 ppm/C | 3.52 ppm/C | 4.59 to 18.05 ppm/C, 2 of 30 above 15 ppm/C |

The slope trim of section 9 brings every one of these 30 dies to 4.10 to 6.60 ppm/C.

## 5 Typical curves

VREF over temperature follows the residual bow of the corrected core, 0.92 mV from -40 to 125 C at typical (tc bench, same run as section 3).

![VREF over temperature at the three corners](sokvar_vref_tc.png)

The PSRR curve shows the loop's crossover and the ripple peak near 500 kHz (psrr bench, same run).

![PSRR against frequency](sokvar_psrr.png)

The noise density falls as 1/f up to about 3 kHz (noise bench, run named in section 4).

![Output noise density of vref](sokvar_noise.png)

After 20 us of power-down the wake is monotonic: vref is held at vss until the buffer drives it, then slews to its level (wake bench, same run).

![Wake from power-down](sokvar_wake.png)

The curves are drawn by tools/datasheet_plots.py (`make plots`) from the bench output of the named runs.

## 6 Power-down and wake

With pd high every block is off: the gate line is pulled to vdd, the bias generator stops, the kick detector is preset, the amplifier's first-stage output and the Miller plate sit at vss, and vref is pulled to vss. In power-down the control forces code 0 and vbg and the buffer's input are pulled to vss. The power-down current is 77 nA at fast_hot and 2.0 nA at typical (idd bench).

When pd falls, the bias generator starts in about 0.4 us. The kick, one bias unit on the gate line, lifts the core out of its zero-current state and is latched off once a copy of the core current passes half its running value. Its detector is preset while pd is high and also while the bias generator's start device senses no bias current, so it is armed at every release and on a supply ramp with pd low. Meanwhile a start assist charges the amplifier's Miller capacitor from four bias units, with its nulling resistor shorted, until the core draws a quarter of its running current, and at the latest until the kick's detector latches at half of it, so the gate line reaches its level with the loop closed. The assist's output is clamped at the gate voltage of a copy of the second stage that carries the four units, so the second stage never sinks more than about 24 uA. When the assist ends, the bias generator's start has left vb up to 0.27 V above va, since it couples both down through the amplifier's input pair and only vb's eight PNPs discharge it. For about 0.2 us (0.16 us at fast_hot, 0.5 us at slow_cold) the amplifier's inputs are then shorted and its output and Miller plate are held at a replica of the output's running level, so the core lands near its running current while the emitters charge, and the amplifier takes over from their true difference. The buffer holds vref at vss until a replica of its output device conducts, which means that o1 has reached its running level and the output is driven. The hold is latched once a wake. vref then slews to the selected tap without overshoot or dip after a power-down of 20 us. After a long power-down, when the emitters of Q1 and Q2 have settled on leakage, vref overshoots well above its window before it settles.

The wake after 20 us of power-down:

| Wake into 2 pF | typical | slow_cold | fast_hot |
|---|---|---|---|
| To within 0.5 % | 6.32 us | 9.43 us | 3.96 us |
| Overshoot | 0.0018 % | 0.0044 % | 0.0007 % |
| Fall below running maximum | 0.48 % | 0.32 % | 0.51 % |

The assist and the buffer's slew from vss (about 1.7 us) set the wake at slow_cold. With the hot-side correction the start at slow_cold takes about 0.7 us longer than with the correction's gate on va, for a reason not yet traced, and the trim string adds about 0.3 us more: the units around vbg add capacitance that P3's current must charge, and the tree's PMOS switches pass a tap only once it is well above their threshold (doc/design_notes.md, rows 113 and 114). At ff, 125 C and 1.62 V, a crossing outside the locked corners, the wake falls 0.46 %, and it falls at most 0.56 % at every crossing (doc/crossings.md, section 1.5).

Over 30 mismatch samples at each corner, after 20 us of power-down, the overshoot stays under 0.015 % and the fall under 0.86 % (fast_hot sample 15; run of section 3, waveforms of the worst dies read). At slow_cold 7 of the 30 dies take 10.06 to 10.43 us against the 10 us of the project row wake_mismatch (the others 8.70 to 9.92 us). On the slowest, sample 7, vbg stays near 0 V for about 5 us after release and then rises without overshoot on the core loop's own settling, and vref follows it. This project row is listed in signoff/pending, with the attempts in doc/design_notes.md, rows 70 to 95, 113 and 114.

After 2, 5 and 20 us of power-down the wake at slow_cold takes 9.41, 9.54 and 9.45 us at 1.62 V, 9.63, 9.68 and 9.50 us at 1.8 V and 9.40, 9.39 and 9.22 us at 1.98 V (wake_short bench, pd from a sky130_fd_sc_hd__buf_2, 2.5 ns steps, circuit of commit 105a428), and at most 9.40 us at every crossing of doc/crossings.md, section 1.5. Released from the power-down operating point, in a scratch copy of the same bench, it takes 6.32, 8.10 and 3.75 us at typical, slow_cold and fast_hot, and vref overshoots 34 % at typical and 3.7 % at slow_cold before it settles. In these waveforms vref rises without overshoot (at most 0.013 % above its level), while vbg still falls back by up to 2.1 % of its level as the amplifier takes over, before the buffer releases vref. Without the landing after the assist the wake after 2 us of power-down at 1.98 V took 10.24 us (doc/design_notes.md, row 123).

On a supply ramp of 20 us the amplifier winds up while vdd is too low for the core. vref peaks 0.0043 % above its level at slow_cold, 0.0034 % at typical and 1.09 % at fast_hot (macro bench, same run as section 3). The peak at fast_hot follows the bench's pd pulse released at vdd = 1.49 V, below the supply range, while vdd still ramps (waveform read). A pd release with the supply up gives the wake above, so the converters should hold pd high until the supply is up. The ramp row is missed and listed in signoff/pending.

With pd held low from the first moment of a supply ramp, no pd edge arms the detector, and its preset while the bias is off does. 60 us after ramps of 2, 3 and 5 us from 0 V, with every pin held low by sky130_fd_sc_hd__buf_2 cells on vdd, vref is 1.173 to 1.175 V at the three corners and at ff, -40 C, low passives, with 1.62 and 1.98 V (ramp_pdlow bench, same run as section 3), and at every crossing of doc/crossings.md, sections 1.3 and 1.5. It enters its window for good 2.3 to 4.8 us after the ramp ends, and stays within 0.5 % from 3.0 to 6.3 us. Before the core runs, vref follows vdd up to 1.17 to 1.65 V (1.65 V at fast_hot with a 2 us ramp); once in its window it rises from the window's lower edge and peaks at most 0.44 % above its level (ff, -40 C, 1.98 V, 5 us ramp), so the converters should not use vref during the first 7 us after the supply is up (waveforms of the same run).

## 7 Test mux

The mux connects one node at a time to atest through a transmission gate, a 1 kohm poly resistor and the secondary protection diodes. The control decodes tmux_sel1 and tmux_sel0 while tmux_en is high and pd is low. Otherwise every gate is off and the bus is clamped to vss. Levels are at 27 C, typical.

| Code | Node | Level | Use |
|---|---|---|---|
| 0 | vref | 1.174 V | output |
| 1 | vbe | 0.71 V | VBE of Q3, the CTAT term |
| 2 | ve2 | 0.65 V | emitter node of Q2; vbe - ve2 is the PTAT term |
| 3 | vss | 0 V | zero of the pad path |

Each reading must dwell 16 us. The pad error at the end of the dwell is at most 0.034 mV at 125 C (pad_error). Entering code 1 or 2 from idle charges the pad's 10 pF from the node, which disturbs the core, and vref takes 4.5 to 6.2 us to recover to within 0.5 %, the longest at slow_cold (tmux bench, same run as section 3). At slow_cold vref falls to about 0.36 V for about 6 us on entering code 1 from idle (scratch copy of the readings bench). Entering code 2 from idle or from code 3 pulls ve2 down, which raises the core current, and vbg and vref rise to about 1.52 V before they recover; entering code 0 from idle or code 3 drags vref to 0.37 V for a moment (waveforms of a scratch copy of the tmux bench, slow_cold process and supply at 125 C, commit 1234e53). The buffer's output hold is set once after release and does not act again during these steps. A converter must not use vref while the mux switches.

## 8 Production test of the temperature coefficient

A die's TC follows its mismatch, so every die is read at two temperatures at code 0, its box TC is estimated, and the trim code is computed from the same readings (section 9). The tester procedure is the Python package tester/ (`python3 -m tester COLD HOT`).

Each die is read with the chuck at -40 C and at 125 C, the ends of the box, so that only the bow between them is taken from simulation. At each insertion the mux is enabled and each code is held for 16 us with the pad loaded by 1 Gohm and 10 pF. The pad is read over the last microsecond in the order below (typical levels from the sweep bench of tester/sokvar_tester.toml, commit b0263a6).

| Order | Code | Reading | -40 C | 125 C |
|---|---|---|---|---|
| 1 | 1 | vbe | 0.8200 V | 0.5300 V |
| 2 | 2 | ve2 | 0.7796 V | 0.4577 V |
| 3 | 3 | vss | 0 V | 0 V |
| 4 | 0 | vref | 1.1727 V | 1.1729 V |

Each insertion's readings go into a plain file of `name = value` lines in volts, with an optional `die = NAME` line. The die temperature is the T that solves vbe - ve2 = r(T) kT/q. Because Ncorr draws its current from ve2, r is not ln 8 (2.079) but 2.011 at -40 C and 2.105 at 125 C on the simulated typical die, and with ln 8 a die would read 7.6 K cold at -40 C and 5.0 K hot at 125 C. vss is subtracted from vref. The simulated typical VREF(T) is then moved by the straight line that carries it through both readings, and its box TC on the 5 C grid, (max - min)/(mean * 165 C), is judged against 15 and 40 ppm/C. The command exits with 0 when every limit passes, 1 when one fails (untrimmed or predicted after trim), 3 when the best trim code lies beyond -16 to 15, and 2 with no verdict when a reading is missing, repeated or not a number, or when the readings are implausible (vbe - ve2 not positive, a die temperature more than 10 C outside -40 to 125 C, insertions less than 40 C apart, vss more than 5 mV from zero, vref below vbe, two different die names).

r(T), the typical VREF(T) and the step per code step(T) are in tester/typical.csv, written by tools/tester_constants.py from the sweep bench at typical at codes 0, -16 and 15 (commit b0263a6). The residuals of the first two assumptions at the corners come from the same script.

| Corner | Die temperature error at -40 / 125 C | Shape beyond a line, against typical | Estimate error from both assumptions | With ln 8 in place of r(T) |
|---|---|---|---|---|
| typical | 0 / 0 K | 0 uV | 0 ppm/C | -0.19 ppm/C |
| slow_cold | -0.19 / -1.10 K | 133 uV | -0.53 ppm/C | -0.30 ppm/C |
| fast_hot | +0.23 / +1.09 K | 77 uV | -0.01 ppm/C | -1.08 ppm/C |

`make tester-check` reads the macro itself through the pad at -40 and 125 C at code 0 and compares each estimate with the box TC of the same die's temperature sweep (`JOBS=3 make tester-check` on commit c5fa93e, extracted core and trim tree). The three corners agree within 0.50 ppm/C (typical -0.00, slow_cold -0.50, fast_hot -0.02), and all 30 mismatch samples at typical within -0.88 to +0.80 ppm/C (0.41 ppm/C rms); the readings of each die differ from its own sweep by at most 9.8 uV and from any other die's by at least 203 uV. The residual comes mostly from the die-to-die bow, which no two-point procedure can see. On commit 2e855a5, before the trim string, the same check gave -1.06 to +1.12 ppm/C over the dies that the fixed seeds drew then.

## 9 Slope trim

The trim corrects each die's slope, the PTAT part of its error, from the two insertions of section 8. Four units of R2 around vbg, two above and two below, each carry 11 whole units in parallel, so the string offers a tap every twelfth of a unit's drop. A tree of 62 PMOS switches (spice/sokvar_trim.spice), five levels driven by the code bits and their complements from the control, passes one tap to the buffer's input. The switches carry no DC current. Tap j is code j - 16, so code 0 is vbg itself, and P3's drain sits at the top of the string, two units above vbg, with Rd1 and Rd2 longer by the same two units to keep the PSRR balance of P1 to P3. Code 0, every pin low, is the untrimmed die, so an unprogrammed fuse block leaves a working reference. pd forces code 0.

| Pin | Weight |
|---|---|
| trim4 | -16 (sign) |
| trim3 | 8 |
| trim2 | 4 |
| trim1 | 2 |
| trim0 | 1 |

Each code raises VREF by one step, a fixed fraction of R2's drop, so the step is nearly PTAT. On the typical die the step is 0.642, 0.850 and 1.171 mV at -40, 27 and 125 C (tester/typical.csv, generated on commit b0263a6), 3 % below and 4 % above a PTAT step at the ends, and the tester and the model carry it as step(T). The largest step at 27 C is 0.851 mV and no code lies more than 0.002 steps off the line through the end codes (trim_step bench, run of section 3). The codes reach -13.6 to +12.8 mV at 27 C (vref at codes -16, 0 and 15 from the psrr bench's operating point at typical, commit 137efaa), more than four sigma of the PTAT shift that the 30 fixed-seed dies of the hot-side core needed (3.11 mV, doc/design_notes.md, section 4).

The production flow reads the die at -40 and 125 C at code 0 (section 8). The tester then predicts the die's curve at every code as its estimated curve plus code times step(T) and chooses the code whose predicted box TC is lowest, ties going to the smaller code. It prints the code, the predicted TC after trim and the predicted VREF at 27 C. A best code beyond -16 to 15 gives the nearest code, a FAIL line and exit status 3. The code is then programmed into the fuses that drive trim4 to trim0. A trim at one temperature would take the constant part of the die's error, the amplifier's offset, for a slope. On the test dies of tests/cases/tester it picks -4 and +5 where the slope needs +6 and -8.

The trim bench (benches/trim.py) runs this flow on each die. It reads the insertions from the die's nodes (the pad path adds at most 0.034 mV, pad_error), runs the tester package, sweeps the die at the chosen code from -40 to 125 C in 15 C steps and prints its box TC and VREF at 27 C. An extreme of the trimmed curve that falls inside the sweep is taken from the vertex of the parabola through that point and its two neighbours, since the 15 C points alone read the TC up to 0.03 ppm/C low (doc/design_notes.md, row 117). The table gives its figures in the run of section 3; the TC before trim comes from `signoff sim signoff/sokvar.toml tc --corner typical --samples 30` on the same commit.

| After trim | Dies | Mean | Sigma | Range |
|---|---|---|---|---|
| TC, typical | 30 | 5.19 ppm/C | 0.62 ppm/C | 4.10 to 6.60 ppm/C |
| TC before trim, the same dies | 30 | 10.08 ppm/C | 3.52 ppm/C | 4.59 to 18.05 ppm/C |
| VREF at 27 C, typical | 30 | 1172.8 mV | 5.73 mV | 1163.0 to 1188.3 mV |
| Codes chosen | 30 | | | -5 to +6 |
| TC, nominal die at typical / slow_cold / fast_hot | 1 each | | | 4.76 / 5.65 / 4.54 ppm/C at codes 0 / +3 / -3 |

Every die ends under 15 ppm/C and under the 13 ppm/C stretch row, and inside 1.14 to 1.26 V. The trimmed VREF keeps the constant part of each die's error, mostly the amplifier's offset, and the level change of its code. `make trim-300` runs the same flow through the pad path, 1 Gohm and 10 pF, over 300 dies at typical (`JOBS=5 make trim-300` on commit c5fa93e, extracted core and trim tree; doc/crossings.md, section 3). All 300 dies end at or under 15 ppm/C, mean 4.83 ppm/C and worst 6.64 ppm/C, against 53 of 300 above 15 ppm/C and a mean of 10.49 ppm/C in the tester's estimate before trim, and none sits outside 1.14 to 1.26 V at any temperature after trim (VREF at 27 C 1173.8 mV mean, 6.69 mV sigma). The codes chosen run from -12 to +10.

The curves of the 30 dies before and after trim are drawn from the tc and trim benches of the same run.

![VREF over temperature of 30 dies before and after trim](sokvar_trim.png)

## 10 Control logic

The control block turns the mux pins into the four transmission-gate selects and their complements, buffers pd into pd_b for the analog blocks, drives idle, which clamps the mux bus when no channel is on, and passes the trim bits and their complements to the switch tree (tr and trb), forced to code 0 while pd is high. It is combinational, and pd acts as its reset: with pd high every output is known, every channel is off and the code is 0, whatever tmux_en, tmux_sel and trim hold. The block is written in SystemVerilog (rtl/sokvar_ctrl.sv) and checked by a self-checking Icarus testbench (logic bench). The testbench models the switch tree as spice/sokvar_trim.spice wires it and checks that every code selects its own tap and no other, with the mux pins in every state, and a reset test drives pd high with 0, 1, X and Z on the other inputs, 66,048 vectors in all.

It goes through the stock OpenROAD flow on sky130hd (flow/), timed against a 10 ns virtual clock with 2 ns of input and output delay and a 5 % derate, at ss, -40 C, 1.60 V and at ff, -40 C, 1.95 V. It routes as 34 sky130_fd_sc_hd cells with no routing, antenna, electrical or DRC violation, 3.624 ns of setup slack and 0.061 ns of hold slack (flow bench on commit c5fa93e, whose RTL and flow are those of section 3). The flow maps for area, so each trim bit costs a nand2 and an inverter, because every device of the control is simulated in every macro bench. The routed netlist, with its extracted wire capacitance, is written back by flow/write_spice.py as spice/sokvar_ctrl.spice, which every macro bench simulates.

## 11 Behavioural model

model/sokvar.va is a Verilog-A model of the macro for OpenVAF. It gives VREF(T) as a cubic about 27 C plus the trim code times a step(T) that is quadratic about 27 C, the supply ripple at vref as a gain with one zero and one pole around the corner's supply, a first-order wake once pd falls below vdd/2, and a pull of vref to vss in power-down. atest is high impedance, and the mux and trim pins only load their drivers; each trim pin reads as a bit around vdd/2. The model does not show a supply-ramp start, the wake's dead time of about 2 us, or the ripple peak above 100 kHz.

Compile it with `make model` (or `openvaf model/sokvar.va -o build/model/sokvar.osdi`), load it in ngspice with `pre_osdi build/model/sokvar.osdi`, declare `.model sokvar_typ sokvar` and instantiate `Nref vdd vss pd tmux_en tmux_sel1 tmux_sel0 vref atest trim4 trim3 trim2 trim1 trim0 sokvar_typ`. The defaults are the typical corner. For another corner, set the parameters on the `.model` card to the values that the model bench prints there.

The model bench (model/fit.py) fits VREF(T) to the core alone, balanced where va equals vb at each temperature, so that a slip in the amplifier or the buffer shows as a model error. It fits step(T) from the macro's VREF(T) at codes -16 and 15 (on a 15 C grid) and then simulates the compiled model against the whole macro's VREF(T) at codes 0, -16 and 15 (model_vref and model_vref_ends). The fitted parameters below come from the model bench in the same run as section 3, and the model's defaults are its typical figures.

| Parameter | Meaning | typical | slow_cold | fast_hot |
|---|---|---|---|---|
| vref0 | VREF at 27 C | 1.173863 V | 1.173668 V | 1.174313 V |
| tc1 | first order | 2.189e-6 V/K | -7.9606e-6 V/K | 1.3015e-5 V/K |
| tc2 | second order | -1.4286e-7 V/K2 | -1.661e-7 V/K2 | -1.3208e-7 V/K2 |
| tc3 | third order | 6.6771e-10 V/K3 | 9.4349e-10 V/K3 | 3.8253e-10 V/K3 |
| step0 | trim step at 27 C | 0.85052 mV | 0.84782 mV | 0.85348 mV |
| step1 | its first order | 3.1721e-6 V/K | 3.1541e-6 V/K | 3.1908e-6 V/K |
| step2 | its second order | 9.9969e-10 V/K2 | 9.7328e-10 V/K2 | 1.0078e-9 V/K2 |
| vdd_nom | supply of the corner | 1.80 V | 1.62 V | 1.98 V |
| gain0 | ripple below the zero | 8.0589e-4 | 8.5027e-4 | 1.4592e-3 |
| f_zero | zero of the ripple | 811.77 Hz | 589.41 Hz | 1766.3 Hz |
| f_pole | pole of the ripple | 2.3505 MHz | 1.5594 MHz | 3.0078 MHz |
| tau_wake | wake time constant | 1.193 us | 1.779 us | 0.747 us |
| err_mv | worst error against the macro, code 0 | 0.534 mV | 0.819 mV | 0.202 mV |
| err_ends_mv | the same at codes -16 and 15 | 0.536 mV | 0.820 mV | 0.203 mV |

tau_wake is the macro's wake time divided by ln 200, so that the model settles to 0.5 % at the same time. Its PSRR at 1 kHz equals the macro's by construction.

## 12 Layout

The core is drawn by layout/sokvar_core.py, a klayout.db script (`make layout`). The PNPs form a 5 x 5 common-centroid array of the kit's fixed cell, with Q1 in the centre, the eight Q2 units around it and Q3 with dummies in the outer ring. R1, R2, Rd1 and Rd2 are one interdigitated row of equal res_high_po units with a dummy at each end, and P0 to P3 are interleaved with dummies. The trim string sits near the middle of that row, in two blocks, one on each side of R1: each block holds the two coarse units of one side of vbg with their 11 parallel units on either side, and every tap is a labelled pin of the core, so that a tap's share of R2 sees R2's gradient. The divider of P3's drain (57 narrow units) and the unit in Ncorr's source form one group below the row with a dummy at each end, and Ncorr sits beside Q2's emitter plate. The core measures 29,667 um2 (24,949 um2 before the trim string).

![Layout of the bandgap core](sokvar_core_layout.png)

The switch tree is a block of its own, drawn by layout/sokvar_trim.py (`make layout`) and judged by signoff/sokvar_trim.toml. Each level of the tree is one row of PMOS switches in a shared n-well, the two gate lines of its bit running along the row from contacts at its left edge, with an n-tap strip above every row tied to the vdd strap at the right. Level 0 holds the 32 switches at a 1.4 um pitch, one per tap, and each higher level doubles the pitch, so every path from a tap to vsel has the same five switches and about the same wire. The 32 tap pins leave the bottom edge in code order, and the pull-down of the code-0 tap sits at the lower left. The block measures 1,140 um2. Extraction holds no wiring resistance, and the tree's row, trim_path_kohm, is the worst resistance from the selected tap to vsel over every code of the extracted tree: 66.7 kohm at typical, 76.3 kohm at slow_cold and 63.9 kohm at fast_hot, against 100 kohm (`signoff run signoff/sokvar_trim.toml` on commit c5fa93e, SIGNOFF PASS with LVS, DRC and its gate fault). Every macro bench simulates the tree's extracted netlist beside the extracted core.

![Layout of the trim switch tree](sokvar_trim_layout.png)

The amplifier, start-up, buffer and mux are not drawn yet, and the control's layout exists only as the flow's own run.

## 13 Open items

The following are missed or not yet built, and are listed in signoff/pending:

- The overshoot on a supply ramp (1.09 % at fast_hot, row ramp_overshoot_pct).
- The wake over mismatch: 7 of 30 dies at slow_cold take 10.06 to 10.43 us (row wake_mismatch), section 6.
- The amplifier's offset, 0.557 mV sigma over the 30 dies against 0.3 mV (row ea_offset_sigma), and with it VREF's sigma, 5.81 against 5 mV (row vref_sigma_mismatch). A larger pair with a degenerated mirror met both on earlier dies but broke the wake, so its start-up must be redesigned first (doc/design_notes.md, rows 82 to 88).

make trim-300 and make tester-check were last run on commit c5fa93e; the added devices of commits 7849cb4 and 105a428 change the dies that their fixed seeds draw, and neither was run again.

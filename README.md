# Sokvar

Sokvar is a curvature-corrected 1.2 V bandgap reference macro for SKY130. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog down between bursts, so it wakes from power-down in microseconds, and a production tester reads its internal nodes through an analog test mux at one pad. The core is an op-amp bandgap whose feedback loop also holds a long-channel NMOS (Ncorr), its gate on a tap of a high-value divider of vbg, that draws a nonlinear current from the eight-unit PNP branch, which cancels most of the PNP's curvature. A 5-bit slope trim, set from the tester's readings at -40 and 125 C, passes one of 32 taps of R2 to the output buffer, which brings every die under 15 ppm/C. Every block is a SPICE subcircuit on the kit's devices.

## 1 Block diagram

The signal path runs from the core through the output buffer to vref, and the test mux reads three nodes at one pad.

```
               vdd
   +-----------+-----------------------------------+----------------+
   | startup   |  core                             |  buffer        |  tmux
   | beta-mult,|  P0 <-- gate line --> P1  P2  P3  |  NMOS in,      |  4 TG - bus - Rs - atest
   | kick -----+--> gate                           |  2-stage,      |  diodes, idle clamp
   | detector <+-- copy of I                       |  unity gain    |
   +- bias ----+  va   vb    taps --> trim tree ---+--> vref -------+--> ADC, DAC, LDOs, 2 pF
               |  Q1   R1    R2                    |                |
               |       ve2   vbe                   |                |
               |   Q2 x8 Ncorr Q3                  |                |
               +-> ea: lvt PMOS pair (va, vb), 2-stage Miller, sinks from P0
   pd, tmux_en, tmux_sel[1:0], trim[4:0] --> ctrl (34 kit cells) --> pd_b, tg, tgb, idle, tr, trb
```

## 2 Results

The full datasheet is [doc/datasheet.md](doc/datasheet.md). The table below gives every row with its worst figure over the corners at which it is judged, at trim code 0 unless it says otherwise. The macro's figures come from `signoff sim signoff/sokvar.toml` of every bench at its rows' corners and samples on the circuit of commit 105a428 (in four runs: wake with 30 samples on 4 cores, wake_short on 1, the other macro benches on 3, and tc with 30 samples on 4), the logic and flow rows from the same on commit c5fa93e, whose RTL and flow are the same, and the core's from `signoff run signoff/sokvar_core.toml` on commit 137efaa, whose core is the same. The clean-clone CI run (`bash .ci/run`) repeats both with the planted faults; it is not named here, since it runs on the finished commit. The core and the trim switch tree are drawn, so every macro figure comes from their extracted netlists with the EA, start-up, buffer, mux and control on their schematics (the control is the flow's routed netlist). The core_balance and metal rows come from the core alone, trim_path_kohm from the extracted tree alone (`signoff run signoff/sokvar_trim.toml` on commit c5fa93e), model_vref from the Verilog-A model against the macro, and the logic and flow rows from the RTL and its routed netlist. Rows marked pending are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst figure | Corner of the figure | Source | Status |
|---|---|---|---|---|---|
| function_typical | 1.14 to 1.26 V | 1.174 V | typical | extracted core | met |
| function_corners | 1.14 to 1.26 V | 1.173 to 1.175 V | all three | extracted core | met |
| tc_typical | at most 15 ppm/C | 4.75 ppm/C | typical | extracted core | met |
| tc_corners | at most 40 ppm/C | 10.09 ppm/C | slow_cold | extracted core | met |
| tc_typical_stretch | at most 10 ppm/C | 4.75 ppm/C | typical | extracted core | met (stretch) |
| trim_tc (project) | at most 15 ppm/C | 6.60 ppm/C | typical, 30 samples | extracted core | met |
| trim_tc_corners (project) | at most 15 ppm/C | 5.65 ppm/C | slow_cold | extracted core | met |
| trim_tc_stretch (project) | at most 13 ppm/C | 6.60 ppm/C | typical, 30 samples | extracted core | met (stretch) |
| trim_step_mv (project) | at most 1.0 mV | 0.851 mV | typical, 27 C | extracted core | met |
| trim_dnl_lsb (project) | at most 0.5 LSB | 0.001 LSB | typical, 27 C | extracted core | met |
| vref_sigma | at most 10 mV | 5.81 mV | typical, 30 samples | extracted core | met |
| vref_sigma_mismatch (project) | at most 5 mV | 5.81 mV | typical, 30 samples | extracted core | pending |
| vref_window_mismatch (project) | 1140 to 1260 mV | 1161 to 1183 mV | typical and slow_cold, 30 samples | extracted core | met |
| ea_offset_sigma (project) | at most 0.3 mV | 0.557 mV | typical, 30 samples | extracted core | pending |
| psrr_1khz | at least 50 dB | 55.5 dB | fast_hot | extracted core | met |
| psrr_1khz_ends (project) | at least 50 dB | 53.7 dB | typical, 125 C, 1.62 V, code 15 | extracted core | met |
| wake | at most 10 us | 9.43 us | slow_cold | extracted core | met |
| wake_overshoot_pct (project) | at most 1 % | 0.0044 % | slow_cold, after 20 us of power-down | extracted core | met after 20 us of power-down; fails after a long power-down |
| wake_fall_pct (project) | at most 1 % | 0.51 % | fast_hot | extracted core | met |
| wake_short_pd (project) | at most 10 us | 9.40 us | slow_cold, 1.98 V, after 2 us of power-down | extracted core | met |
| wake_mismatch (project) | at most 10 us | 10.43 us, 7 of 30 samples over | slow_cold, 30 samples | extracted core | pending |
| wake_overshoot_mismatch (project) | at most 1 % | 0.015 % | three corners, 30 samples each | extracted core | met |
| wake_fall_mismatch (project) | at most 1 % | 0.86 % | three corners, 30 samples each | extracted core | met |
| ramp_overshoot_pct (project) | at most 1 % | 1.09 % | fast_hot | extracted core | pending |
| start_pdlow (project) | 1.14 to 1.26 V | 1.173 to 1.175 V | three corners, 2, 3 and 5 us ramps, pins low | extracted core | met |
| start_pdlow_ff_cold_1v62 (project) | 1.14 to 1.26 V | 1.173 V | ff, -40 C, 1.62 V, 2, 3 and 5 us ramps, pins low | extracted core | met |
| start_pdlow_ff_cold_1v98 (project) | 1.14 to 1.26 V | 1.173 V | ff, -40 C, 1.98 V, 2, 3 and 5 us ramps, pins low | extracted core | met |
| supply_current | at most 40 uA | 29.5 uA | typical | extracted core | met |
| powerdown_current_stretch | at most 200 nA | 77 nA | fast_hot | extracted core | met (stretch) |
| pad_error | at most 0.5 mV | 0.034 mV | 125 C | extracted core | met |
| pm_core | at least 45 deg | 55.1 deg | fast_hot | extracted core | met |
| pm_buffer | at least 45 deg | 55.3 deg | fast_hot | extracted core | met |
| core_balance | 1.14 to 1.26 V | 1.173 to 1.175 V | all three | extracted core alone | met |
| metal_r1_path (project) | at most 10 ohm | 3.2 ohm | drawn | layout script | met |
| metal_r2_path (project) | at most 50 ohm | 43.3 ohm | drawn | layout script | met |
| trim_path_kohm (project) | at most 100 kohm | 76.3 kohm | slow_cold, worst code | extracted tree alone | met |
| model_vref | at most 2 mV | 0.82 mV | slow_cold | model | met |
| model_vref_ends (project) | at most 2 mV | 0.82 mV | slow_cold, codes -16 and 15 | model | met |
| logic_bench | 0 failures | 0 | no corner | RTL, Icarus | met |
| logic_reset | 0 unknowns | 0 | no corner | RTL, Icarus | met |
| flow_setup_slack | at least 0 ns | 3.624 ns | ss, -40 C, 1.60 V | routed netlist | met |
| flow_hold_slack | at least 0 ns | 0.061 ns | ff, -40 C, 1.95 V | routed netlist | met |
| flow_violations | 0 | 0 | stock flow | routed netlist | met |

Every locked row is met. The slope trim brings all 300 dies of make trim-300 (commit c5fa93e) to 6.64 ppm/C or under (doc/crossings.md, section 3), and all 30 fixed-seed dies of CI from 4.59 to 18.05 ppm/C (2 of them above 15) to 4.10 to 6.60 ppm/C, with the code taken from the tester's two insertions (doc/datasheet.md, section 9). The macro starts from a supply ramp of 2 to 5 us with every pin held low at every corner and crossing, since the start-up's detector is also preset while the bias generator is off (doc/design_notes.md, row 121). After the start assist the amplifier's inputs are shorted and its output is held at a replica of its running level for about 0.2 us, so the wake takes 9.22 to 9.68 us at slow_cold after 2, 5 and 20 us of power-down at 1.62, 1.8 and 1.98 V (wake_short_pd, doc/design_notes.md, row 130), and the wake rows are met at every crossing (doc/crossings.md, section 1.5). Four project rows are missed and listed in signoff/pending. The wake over mismatch overshoots at most 0.015 % and falls at most 0.86 % on all 90 dies, but 7 dies at slow_cold take 10.06 to 10.43 us, since the trim string's units around vbg slow the core's start further. The amplifier's offset (0.557 mV over these 30 dies) and with it VREF's spread (5.81 mV) miss their rows; an amplifier with a larger pair and a degenerated mirror met both on earlier dies but broke the wake, so it was not taken. The supply-ramp peak (1.09 % at fast_hot) has its analysis and attempts in the design notes. The attempts at all of these are recorded in doc/design_notes.md, rows 70 to 130. The 30-sample figures moved against the runs on commit 7849cb4 because the landing's added devices change the mismatch that each fixed seed draws in the buffer and the mux.

The CI run judges every planted fault: without the start assist's switch the wake takes over 10 us, without the three switches of the landing after the assist the wake after 2 us of power-down at slow_cold and 1.98 V takes 10.26 us, without the detector's preset while the bias generator is off vref is 0.36 V 60 us after a 2 or 3 us ramp with pd low at ff, -40 C and 1.62 V, without Cx the PSRR falls below 50 dB, with one input device of the buffer drawn W=18 for W=16 the model misses the macro, with two select bits swapped in the decode of channel 2 or two trim bits swapped on their way to the tree the logic testbench fails, with the leaf switches of codes -10 and -9 wired to each other's taps in the drawn tree the trim step deck reads 1.00 LSB off its line, a Q2 unit left off ve2 in the core's layout fails LVS, and a level-1 switch of the tree drawn on the other gate line of its pair fails the tree's LVS. The two trim faults were run on patched copies while they were written (128 logic failures, and 1.00 LSB with a 1.70 mV step). Crossings and the 300-sample run are recorded in doc/crossings.md, design failures in doc/design_notes.md and the review table in doc/design_review.rst.

## 3 Layout

The core is drawn by layout/sokvar_core.py, a klayout.db script, which writes build/layout/sokvar_core.gds (`make layout`). The PNP array is a 5 x 5 common centroid with Q1 in the centre, the eight Q2 units around it and Q3 with dummies in the outer ring. R1, R2, Rd1 and Rd2 are one interdigitated row of equal res_high_po units with a dummy at each end, and P0 to P3 are interleaved with dummies. The trim string's four coarse units and their parallel units sit in two blocks near the middle of the row, and every tap is a pin of the core. The 57-unit divider of P3's drain that sets Ncorr's gate, and the unit in Ncorr's source, are one group of narrow units with a dummy at each end, below the row, and Ncorr sits beside Q2's emitter plate. The core measures 29,667 µm² (0.030 mm²). Extraction holds no wiring resistance, so the script sums the drawn metal of the R1 path (3.2 ohm) and the R2 path from P3's drain (43.3 ohm), and the metal rows of signoff/sokvar_core.toml hold them. The picture is made by layout/render.py (`make png`).

![Layout of the bandgap core](doc/sokvar_core_layout.png)

The trim's switch tree is a block of its own, drawn by layout/sokvar_trim.py into build/layout/sokvar_trim.gds and judged by signoff/sokvar_trim.toml. Each of its five levels is a row of PMOS switches with the two gate lines of its bit, level 0 at a 1.4 um pitch and each level above at twice the pitch, so that every tap reaches vsel through five switches and about the same wire; the 32 tap pins leave its bottom edge in code order. It measures 1,140 µm². Its row trim_path_kohm holds the worst tap-to-vsel resistance over every code of the extracted tree at 100 kohm, since that resistance sits at the buffer's input.

![Layout of the trim switch tree](doc/sokvar_trim_layout.png)

## 4 Ports

The macro is the subcircuit `sokvar` in spice/sokvar.spice, with its ports in this order.

| Port | Direction | Function |
|---|---|---|
| vdd | supply | 1.62 to 1.98 V |
| vss | ground | substrate and ground |
| pd | in | power-down, active high: every block and the mux off, vref pulled to vss |
| tmux_en | in | test mux enable, active high |
| tmux_sel1, tmux_sel0 | in | test mux channel, binary |
| vref | out | buffered reference, pulled to vss in power-down |
| atest | inout | analog test pad, through 1 kohm and the secondary protection |
| trim4 to trim0 | in | slope trim code, two's complement, -16 to 15; all low is the untrimmed die |

`sokvar_open` in the same file is the macro with both loops open and the core and bias nodes brought out, for the operating-point and stability benches.

## 5 Test mux channels

The mux reads only nodes that the pad's 10 pF cannot turn off. Voltages are at 27 C, typical.

| Code | Node | Level | Use |
|---|---|---|---|
| 0 | vref | 1.174 V | output |
| 1 | vbe | 0.71 V | VBE of Q3 |
| 2 | ve2 | 0.65 V | vbe - ve2 is the PTAT term |
| 3 | vss | 0 V | zero of the pad path |

## 6 Commands

Two commands do all of the set-up and checking on a fresh machine.

```
make sim      # draws the core, then the start-up of the whole macro at typical
.ci/run       # installs what it needs, then make test: layout, unit tests, signoff run of the three configurations
```

`make bench BENCH=tc CORNER=slow_cold` runs one bench at one corner. `make model` compiles the Verilog-A model with OpenVAF, and `make plots` draws the datasheet's curves from the last `signoff run` and a run of the noise bench (it installs matplotlib into a virtual environment under build/). `make rtl` runs the control's testbench in Icarus, and `make flow` takes the control through the stock OpenROAD flow and writes its netlist back to spice/sokvar_ctrl.spice. Five targets run outside CI and record their results in the docs: `make ncorr-sweep` (the correction sweep of doc/design_notes.md), `make crossings` and `make mismatch-300` (doc/crossings.md), `make tester-check`, which runs the tester procedure on the macro's own pad readings at -40 and 125 C, at the three corners and over 30 samples, and compares each estimate with the box TC of the same die, and `make trim-300`, the production trim flow through the pad over 300 dies. On commit c5fa93e, with the extracted core and trim tree, `JOBS=3 make tester-check` put every estimate within 0.88 ppm/C of the swept TC, and `JOBS=5 make trim-300` brought 300 of 300 dies to 15 ppm/C or under (mean 4.83, worst 6.64 ppm/C), none outside 1.14 to 1.26 V.

The project needs `signoff`, its sign-off command. Only its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which `make test` prints after the run.

## 7 Files

| Folder | Content |
|---|---|
| spice/ | one block a file, and sokvar.spice |
| layout/ | the klayout.db scripts of the core and the trim tree, their shared cut arrays, the core's metal sum and the picture script |
| rtl/ | the control in SystemVerilog, its testbench and the script that runs it in Icarus |
| flow/ | the control's flow settings, constraints, slack report and the netlist write-back |
| benches/ | one ngspice deck a bench, and the transient start (start.inc, start.ctl) of the operating-point benches |
| benches/measure/ | measurement fragments shared by the benches and their tests |
| signoff/ | sokvar.toml (the macro), sokvar_core.toml (the drawn core), sokvar_trim.toml (the drawn trim tree), the locked limits, the pending list |
| crossings/ | the configuration that adds the passive crossing corners, for make crossings |
| tester/ | the tester procedure with the trim code (`python3 -m tester`), its typical die data and the configuration of its benches |
| tests/cases/ | known-answer cases of the measurements |
| tests/faults/ | planted faults |
| tools/ | the Ncorr sweep, the crossing, 300-sample and tester runs, their summaries and the tester's data and cases |
| model/ | the Verilog-A model, its fit and its decks |
| doc/ | datasheet and its curves, design review table, design notes, crossings, layout picture |

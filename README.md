# Sokvar

Sokvar is a curvature-corrected 1.2 V bandgap reference macro for SKY130. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog down between bursts, so it wakes from power-down in microseconds, and a production tester reads its internal nodes through an analog test mux at one pad. The core is an op-amp bandgap whose feedback loop also holds a long-channel NMOS (Ncorr), its gate on a tap of a high-value divider of vbg, that draws a nonlinear current from the eight-unit PNP branch, which cancels most of the PNP's curvature. Every block is a SPICE subcircuit on the kit's devices.

## 1 Block diagram

The signal path runs from the core through the output buffer to vref, and the test mux reads three nodes at one pad.

```
               vdd
   +-----------+-----------------------------------+----------------+
   | startup   |  core                             |  buffer        |  tmux
   | beta-mult,|  P0 <-- gate line --> P1  P2  P3  |  NMOS in,      |  4 TG - bus - Rs - atest
   | kick -----+--> gate                           |  2-stage,      |  diodes, idle clamp
   | detector <+-- copy of I                       |  unity gain    |
   +- bias ----+  va   vb    vbg ------------------+--> vref -------+--> ADC, DAC, LDOs, 2 pF
               |  Q1   R1    R2                    |                |
               |       ve2   vbe                   |                |
               |   Q2 x8 Ncorr Q3                  |                |
               +-> ea: lvt PMOS pair (va, vb), 2-stage Miller, sinks from P0
   pd, tmux_en, tmux_sel1, tmux_sel0 --> ctrl (14 kit cells) --> pd_b, tg[3:0], tgb[3:0], idle
```

## 2 Results

The full datasheet is [doc/datasheet.md](doc/datasheet.md). The table below gives every row with its worst figure over the corners at which it is judged. The macro's figures come from `signoff sim signoff/sokvar.toml` of every bench at its rows' corners and samples on commit 1a22947 (11 min 23 s on 5 cores), and the core's from `signoff run signoff/sokvar_core.toml` on commit 41a35d4, whose core is the same. The clean-clone CI run of commit 88f90ec (`bash .ci/run` in a fresh clone beside ../shared, empty HOME, 8 min 47 s on 8 cores) repeated both with the planted faults and gave the same values: signoff/sokvar.toml ended SIGNOFF OPEN with the five missed rows on signoff/pending and 4 of 4 faults caught, and signoff/sokvar_core.toml ended SIGNOFF PASS (zero DRC errors, LVS match, core_balance 1.1729 to 1.1744 V, 1 of 1 fault caught). The core is drawn, so every macro figure comes from the extracted core with the EA, start-up, buffer, mux and control on their schematics (the control is the flow's routed netlist). The core_balance and metal rows come from the core alone, model_vref from the Verilog-A model against the macro, and the logic and flow rows from the RTL and its routed netlist. Rows marked pending are listed, with their reasons, in signoff/pending.

| Row | Limit | Worst figure | Corner of the figure | Source | Status |
|---|---|---|---|---|---|
| function_typical | 1.14 to 1.26 V | 1.174 V | typical | extracted core | met |
| function_corners | 1.14 to 1.26 V | 1.172 to 1.174 V | all three | extracted core | met |
| tc_typical | at most 15 ppm/C | 5.56 ppm/C | typical | extracted core | met |
| tc_corners | at most 40 ppm/C | 10.8 ppm/C | slow_cold | extracted core | met |
| tc_typical_stretch | at most 10 ppm/C | 5.56 ppm/C | typical | extracted core | met (stretch) |
| vref_sigma | at most 10 mV | 5.50 mV | typical, 30 samples | extracted core | met |
| vref_sigma_mismatch (project) | at most 5 mV | 5.50 mV | typical, 30 samples | extracted core | pending |
| vref_window_mismatch (project) | 1140 to 1260 mV | 1159.8 to 1184.0 mV | typical and slow_cold, 30 samples | extracted core | met |
| ea_offset_sigma (project) | at most 0.3 mV | 0.384 mV | typical, 30 samples | extracted core | pending |
| psrr_1khz | at least 50 dB | 55.9 dB | fast_hot | extracted core | met |
| psrr_1khz_ends (project) | at least 50 dB | 55.9 dB | fast_hot, 125 C, 1.98 V | extracted core | met |
| wake | at most 10 us | 9.19 us | slow_cold | extracted core | met |
| wake_overshoot_pct (project) | at most 1 % | 0.094 % | typical | extracted core | met |
| wake_fall_pct (project) | at most 1 % | 0.50 % | fast_hot | extracted core | met |
| wake_mismatch (project) | at most 10 us | 10.43 us, 2 of 30 samples over | slow_cold, 30 samples | extracted core | pending |
| wake_overshoot_mismatch (project) | at most 1 % | 0.50 % | three corners, 30 samples each | extracted core | met |
| wake_fall_mismatch (project) | at most 1 % | 2.25 %, 6 of 90 samples over | three corners, 30 samples each | extracted core | pending |
| ramp_overshoot_pct (project) | at most 1 % | 1.73 % | typical | extracted core | pending |
| supply_current | at most 40 uA | 29.5 uA | typical | extracted core | met |
| powerdown_current_stretch | at most 200 nA | 72 nA | fast_hot | extracted core | met (stretch) |
| pad_error | at most 0.5 mV | 0.009 mV | 125 C | extracted core | met |
| pm_core | at least 45 deg | 54.9 deg | fast_hot | extracted core | met |
| pm_buffer | at least 45 deg | 55.2 deg | fast_hot | extracted core | met |
| core_balance | 1.14 to 1.26 V | 1.173 to 1.174 V | all three | extracted core alone | met |
| metal_r1_path (project) | at most 10 ohm | 3.3 ohm | drawn | layout script | met |
| metal_r2_path (project) | at most 50 ohm | 37.8 ohm | drawn | layout script | met |
| model_vref | at most 2 mV | 0.79 mV | slow_cold | model | met |
| logic_bench | 0 failures | 0 | no corner | RTL, Icarus | met |
| logic_reset | 0 unknowns | 0 | no corner | RTL, Icarus | met |
| flow_setup_slack | at least 0 ns | 3.345 ns | ss, -40 C, 1.60 V | routed netlist | met |
| flow_hold_slack | at least 0 ns | 0.112 ns | ff, -40 C, 1.95 V | routed netlist | met |
| flow_violations | 0 | 0 | stock flow | routed netlist | met |

Every locked row is met. The correction NMOS now takes its gate from a tap of a high-value divider of vbg, which flattens the hot end and lowers VREF to 1.174 V, so the TC fell from 13.1 to 5.6 ppm/C at typical and every one of 300 mismatch dies sits inside the VREF window (doc/design_notes.md, section 1.1, and doc/crossings.md, section 2.3). Five project rows are missed and listed in signoff/pending. The wake over mismatch overshoots at most 0.50 % on all 90 dies but falls by more than 1 % on 6 of them, and two dies at slow_cold take just over 10 us. The amplifier's offset (0.384 mV) and with it VREF's spread (5.50 mV) miss their rows; an amplifier with a larger pair and a degenerated mirror met both (0.239 and 4.64 mV) but broke the wake, so it was not taken. The supply-ramp peak (1.73 % at typical) has its analysis and attempts in the design notes. The attempts at all of these are recorded in doc/design_notes.md, rows 70 to 95.

Every planted fault is caught in the CI run: without the start assist's switch the wake takes over 10 us, without Cx the PSRR falls below 50 dB, with one input device of the buffer drawn W=18 for W=16 the model misses the macro, with two select bits swapped in the decode of channel 2 the logic testbench fails, and a Q2 unit left off ve2 in the layout fails LVS. Crossings and the 300-sample run are recorded in doc/crossings.md, design failures in doc/design_notes.md and the review table in doc/design_review.rst.

## 3 Layout of the core

The core is drawn by layout/sokvar_core.py, a klayout.db script, which writes build/layout/sokvar_core.gds (`make layout`). The PNP array is a 5 x 5 common centroid with Q1 in the centre, the eight Q2 units around it and Q3 with dummies in the outer ring. R1, R2, Rd1 and Rd2 are one interdigitated row of equal res_high_po units with a dummy at each end, and P0 to P3 are interleaved with dummies. The 56-unit divider of vbg that sets Ncorr's gate, and the unit in Ncorr's source, are one group of narrow units with a dummy at each end, below the row, and Ncorr sits beside Q2's emitter plate. The core measures 24,949 µm² (0.025 mm²). Extraction holds no wiring resistance, so the script sums the drawn metal of the R1 path (3.3 ohm) and the R2 path (37.8 ohm), and the metal rows of signoff/sokvar_core.toml hold them. The picture is made by layout/render.py (`make png`).

![Layout of the bandgap core](doc/sokvar_core_layout.png)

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
.ci/run       # installs what it needs, then make test: layout, unit tests, signoff run of both configurations
```

`make bench BENCH=tc CORNER=slow_cold` runs one bench at one corner. `make model` compiles the Verilog-A model with OpenVAF, and `make plots` draws the datasheet's curves from the last `signoff run` and a run of the noise bench (it installs matplotlib into a virtual environment under build/). `make rtl` runs the control's testbench in Icarus, and `make flow` takes the control through the stock OpenROAD flow and writes its netlist back to spice/sokvar_ctrl.spice. Four targets run outside CI and record their results in the docs: `make ncorr-sweep` (the correction sweep of doc/design_notes.md), `make crossings` and `make mismatch-300` (doc/crossings.md), and `make tester-check`, which runs the tester procedure on the macro's own pad readings at -40 and 125 C, at the three corners and over 30 samples, and compares each estimate with the box TC of the same die.

The project needs `signoff`, its sign-off command. Only its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which `make test` prints after the run.

## 7 Files

| Folder | Content |
|---|---|
| spice/ | one block a file, and sokvar.spice |
| layout/ | the core's klayout.db script, its metal sum and its picture script |
| rtl/ | the control in SystemVerilog, its testbench and the script that runs it in Icarus |
| flow/ | the control's flow settings, constraints, slack report and the netlist write-back |
| benches/ | one ngspice deck a bench, and the transient start (start.inc, start.ctl) of the operating-point benches |
| benches/measure/ | measurement fragments shared by the benches and their tests |
| signoff/ | sokvar.toml (the macro), sokvar_core.toml (the drawn core), the locked limits, the pending list |
| crossings/ | the configuration that adds the passive crossing corners, for make crossings |
| tester/ | the tester procedure (`python3 -m tester`), its typical die data and the configuration of its benches |
| tests/cases/ | known-answer cases of the measurements |
| tests/faults/ | planted faults |
| tools/ | the Ncorr sweep, the crossing, 300-sample and tester runs, their summaries and the tester's data and cases |
| model/ | the Verilog-A model, its fit and its decks |
| doc/ | datasheet and its curves, design review table, design notes, crossings, layout picture |

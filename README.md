# Sokvar

Sokvar is a curvature-corrected 1.2 V bandgap reference macro for SKY130. It is the shared reference of the ADC, DAC and LDOs of a mixed-signal SoC that powers its analog down between bursts, so it wakes from power-down in microseconds, and a production tester reads its internal nodes through an analog test mux at one pad. The core is an op-amp bandgap whose feedback loop also holds a long-channel NMOS (Ncorr) that draws a nonlinear current from the eight-unit PNP branch, which cancels most of the PNP's curvature. Every block is a SPICE subcircuit on the kit's devices.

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
   pd, tmux_en, tmux_sel1, tmux_sel0 --> ctrl (10 kit cells) --> pd_b, tg[3:0], tgb[3:0], idle
```

## 2 Results

The table gives every locked row with its worst figure over the corners, from `signoff run signoff/sokvar.toml` on the schematic (run of commit 5a102ed on 2026-12-25, 72 s on 8 cores). Rows marked pending are listed, with their reasons, in signoff/pending.

| Row | Limit | Figure | Corner of the figure | Status |
|---|---|---|---|---|
| function_typical | 1.14 to 1.26 V | 1.249 V | typical | met |
| function_corners | 1.14 to 1.26 V | 1.2464 to 1.249 V | all three | met |
| tc_typical | at most 15 ppm/C | 12.6 ppm/C | typical | met (schematic) |
| tc_corners | at most 40 ppm/C | 14.9 ppm/C | slow_cold | met (schematic) |
| tc_typical_stretch | at most 10 ppm/C | 12.6 ppm/C | typical | missed (stretch) |
| vref_sigma | at most 10 mV | 6.3 mV | typical, 30 samples | met |
| psrr_1khz | at least 50 dB | 53.4 dB | slow_cold | met (schematic) |
| wake | at most 10 us | 8.8 us | slow_cold | met |
| supply_current | at most 40 uA | 27.7 uA | typical | met |
| powerdown_current_stretch | at most 200 nA | 68 nA | fast_hot | met (stretch) |
| pad_error | at most 0.5 mV | 0.010 mV | fast_hot, 125 C | met |
| pm_core | at least 45 deg | 54.0 deg | fast_hot | met |
| pm_buffer | at least 45 deg | 53.3 deg | fast_hot | met |
| model_vref | at most 2 mV | | | pending, no model yet |
| logic_bench | 0 failures | | | pending, no RTL yet |
| logic_reset | 0 unknowns | | | pending, no RTL yet |
| flow_setup_slack | at least 0 ns | | | pending, no flow run yet |
| flow_hold_slack | at least 0 ns | | | pending, no flow run yet |
| flow_violations | 0 | | | pending, no flow run yet |

The tc and psrr rows are specified on the extracted core. The core is not drawn yet, so these figures come from the schematic with estimated wire loads. Both planted faults were caught in the same run: without the start-up kick the wake at slow_cold is 15.2 us, and without Cx the PSRR at slow_cold is 35.0 dB.

## 3 Ports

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

## 4 Test mux channels

The mux reads only nodes that the pad's 10 pF cannot turn off. Voltages are at 27 C, typical.

| Code | Node | Level | Use |
|---|---|---|---|
| 0 | vref | 1.249 V | output |
| 1 | vbe | 0.71 V | VBE of Q3 |
| 2 | ve2 | 0.65 V | vbe - ve2 is the PTAT term |
| 3 | vss | 0 V | zero of the pad path |

## 5 Commands

Two commands do all of the set-up and checking on a fresh machine.

```
make sim      # start-up of the whole macro at typical: VREF, supply and core current
.ci/run       # installs what it needs, then make test: measurement tests, then signoff run
```

`make bench BENCH=tc CORNER=slow_cold` runs one bench at one corner, and `make ncorr-sweep` repeats the correction sweep of doc/design_notes.md.

The project needs `signoff`, its sign-off command. Only its last line decides, and only SIGNOFF PASS is signed off. SIGNOFF OPEN means that every miss is listed in signoff/pending, which `make test` prints after the run.

## 6 Files

| Folder | Content |
|---|---|
| spice/ | one block a file, and sokvar.spice |
| benches/ | one ngspice deck a bench, and the transient start (start.inc, start.ctl) of the operating-point benches |
| benches/measure/ | measurement fragments shared by the benches and their tests |
| signoff/ | sokvar.toml, the locked limits, the pending list |
| tests/cases/ | known-answer cases of the measurement fragments |
| tests/faults/ | planted faults |
| tools/ | the Ncorr sweep |
| doc/ | design review table and design notes |

# Sokvar crossings and mismatch

## 1 Crossings

The locked corners join slow transistors with cold and fast with hot, each at its own supply. The ranges also allow the crossings below, which were run once, outside CI, by `make crossings` (tools/crossings.sh). Each block's shortest bench ran at each crossing: the core alone (core), the EA and core loop (psrr, stab_core), the start-up (wake, macro), the buffer (stab_buffer), the test mux and its control (tmux), and the supply currents (idd). The passive crossings use the two corners of crossings/sokvar_crossings.toml, which adds them to the macro's configuration.

| Crossing | Process | Supply | Temperature | Resistors and capacitors |
|---|---|---|---|---|
| slow_cold | ss | 1.62 V | -40 C | high |
| fast_hot_1v62 | ff | 1.62 V | 125 C | low |
| slow_hot_1v98 | ss | 1.98 V | 125 C | high |
| ss_rc_low_cold | ss | 1.62 V | -40 C | low |
| ss_rc_low_1v98 | ss | 1.98 V | -40 C | low |
| ff_rc_high_hot | ff | 1.62 V | 125 C | high |
| ff_rc_high_1v98 | ff | 1.98 V | 125 C | high |

The figures below come from `JOBS=5 make crossings` on the schematic of every block (commit 7f2bdcf), except the core column of ss_rc_low_cold, which was rerun on commit 8482697 after the core bench's gate-line sweep was extended to 0 V. The table is written by tools/crossings_table.py from the run's output. psrr is the crossing's own supply and temperature, tmux err_mv is the worst code at 125 C, and the phase margins are the worst of each bench's printed points.

| Crossing | core vbg_v | macro vref_v | tc tc_ppm | psrr psrr_db | wake t_wake_us | wake wake_overshoot_pct | wake wake_fall_pct | macro ramp_overshoot_pct | idd idd_ua | idd ipd_na | tmux err_mv | stab_core pm_deg | stab_buffer pm_deg |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| slow_cold | 1.246 | 1.246 | 14.84 | 54.01 | 7.345 | 0.0003599 | 3.952 | 19.27 | 20.15 | 3.669 | 0.008 | 69.5 | 66.52 |
| fast_hot_1v62 | 1.246 | 1.245 | 13.68 | 60.32 | 4.365 | 6.66 | 8.223 | 10.94 | 41.07 | 48.43 | 0.015 | 53.96 | 53.99 |
| slow_hot_1v98 | 1.247 | 1.247 | 14.27 | 56.94 | 5.43 | 0.1195 | 5.19 | 0.7762 | 31.34 | 5.594 | 0.007 | 63.95 | 66.68 |
| ss_rc_low_cold | 1.244 | 1.243 | 22.65 | 55.24 | 4.794 | 0.0003451 | 4.129 | 19.33 | 27.58 | 0.9173 | 0.005 | 59.41 | 55.97 |
| ss_rc_low_1v98 | 1.244 | 1.244 | 21.97 | 58.08 | 5.947 | 0.9675 | 5.644 | 44.6 | 28.71 | 0.727 | 0.006 | 58.07 | 57.21 |
| ff_rc_high_hot | 1.246 | 1.245 | 21.63 | 55.77 | 4.686 | 2.252 | 4.437 | 10.03 | 29.98 | 48.43 | 0.02 | 64.95 | 64.36 |
| ff_rc_high_1v98 | 1.246 | 1.246 | 20.74 | 54.21 | 5.378 | 0.3332 | 4.583 | 0.9987 | 30.77 | 52.8 | 0.012 | 64.8 | 64.33 |

Every block works at every crossing: the core balances (vbg 1.244 to 1.247 V), the macro starts from the ramp and from power-down, both loops keep at least 53.9 degrees, the PSRR holds 54.0 dB or more and the pad error is at most 0.02 mV. tc_ppm is at most 22.6 ppm/C against the 40 ppm/C of every corner. It is largest (20.7 to 22.6 ppm/C) where the resistors are skewed against the transistors. The cause was not traced.

The misses are these:

| Crossing | Figure | Limit | Status |
|---|---|---|---|
| every crossing | wake_fall_pct 3.95 to 8.2 % | 1 % | missed at the locked corners too, listed in signoff/pending |
| every crossing but slow_hot_1v98 and ff_rc_high_1v98 | ramp_overshoot_pct 10.0 to 44.6 % | 1 % | missed at the locked corners too, listed in signoff/pending |
| fast_hot_1v62 | wake_overshoot_pct 6.66 % | 1 % | met at the three locked corners (0.45 % worst), listed in signoff/pending as crossing_wake_fast_1v62 |
| ff_rc_high_hot | wake_overshoot_pct 2.25 % | 1 % | as above |

After the wake repair of rows 42 to 45 of doc/design_notes.md, the wake bench was rerun at fast_hot with 1.62 V (`signoff sim signoff/sokvar.toml wake --corner fast_hot --at vdd=1.62`, circuit of commit 1ebf468 with the hand-written control): the overshoot fell from 6.66 to 4.08 % and the fall from 8.22 to 5.41 %, still above 1 %. The other crossings were not rerun.

### 1.1 Start-up benches after the assist clamp

The start assist was then clamped at the gate voltage of a copy of the EA's second stage (doc/design_notes.md, row 65). The two start-up benches were run again at every crossing by `BENCHES="wake macro" JOBS=7 make crossings` on commit 9e99d3c, and tools/crossings_table.py wrote the table below from that run. The other benches were not rerun, since the clamp is off once the core runs.

| Crossing | macro vref_v | wake t_wake_us | wake wake_overshoot_pct | wake wake_fall_pct | macro ramp_overshoot_pct |
|---|---|---|---|---|---|
| slow_cold | 1.246 | 8.524 | 0.003648 | 0.3064 | 0.00277 |
| fast_hot_1v62 | 1.245 | 4.692 | 1.734 | 2.851 | 4.633 |
| slow_hot_1v98 | 1.247 | 6.119 | 0.005403 | 0.8574 | 0.3059 |
| ss_rc_low_cold | 1.244 | 5.044 | 0.06109 | 0.3571 | 10.62 |
| ss_rc_low_1v98 | 1.244 | 6.26 | 0.9429 | 0.9429 | 3.477 |
| ff_rc_high_hot | 1.245 | 6.285 | 0.3139 | 1.315 | 3.347 |
| ff_rc_high_1v98 | 1.246 | 6.061 | 0.001014 | 0.8336 | 0.7286 |

The wake falls by less than 1 % at five crossings, against 3.95 to 8.2 % before the wake repair. The misses are listed in signoff/pending: the wake at fast_hot_1v62 overshoots 1.73 % and falls 2.85 % (crossing_wake_fast_1v62), the wake at ff_rc_high_hot falls 1.32 % (crossing_wake_ff_rc_high_hot), and the ramp overshoot, already missed at the locked corners, reaches 10.6 % at ss_rc_low_cold, where the clamp still lets XN2 sink about 24 µA while the ramp holds the core off.

At fast_hot with 1.62 V the supply current is 41.1 µA. The supply-current row is specified at typical, 1.8 V and 27 C only (28.4 µA), so this is no miss; it follows the low resistors, which raise both the PTAT current and the bias current.

### 1.2 Start-up benches with the hot-side core

The hot-side correction and the assist's end on the start-up detector's latch (doc/design_notes.md, rows 94 and 95) changed the core's start, so the start-up benches were run again at every crossing by `BENCHES="wake macro" JOBS=3 make crossings` on commit 1a22947. tools/crossings_table.py wrote the table below.

| Crossing | macro vref_v | wake t_wake_us | wake wake_overshoot_pct | wake wake_fall_pct | macro ramp_overshoot_pct |
|---|---|---|---|---|---|
| slow_cold | 1.173 | 9.193 | 0.01076 | 0.3223 | 0.008619 |
| fast_hot_1v62 | 1.174 | 4.601 | 0.0002454 | 1.116 | 4.377 |
| slow_hot_1v98 | 1.171 | 6.336 | 0.005452 | 0.5513 | 0.004549 |
| ss_rc_low_cold | 1.172 | 5.55 | 0.1584 | 0.3694 | 5.905 |
| ss_rc_low_1v98 | 1.172 | 6.612 | 0.9971 | 0.9972 | 1.849 |
| ff_rc_high_hot | 1.177 | 6.473 | 0.0004999 | 0.5171 | 1.046 |
| ff_rc_high_1v98 | 1.178 | 6.291 | 0.001905 | 0.4533 | 0.2264 |

The wake falls by less than 1 % at six crossings; at fast_hot_1v62 it falls 1.12 % and is listed in signoff/pending (crossing_wake_fast_1v62). The crossing ff_rc_high_hot, which fell 1.32 % before, now falls 0.52 %. Before row 95, the same run on commit bff413f gave 40.8 % of overshoot at ss_rc_low_1v98, where the assist fired twice. The ramp overshoot, missed at the locked corners, reaches 5.9 % at ss_rc_low_cold. The other benches were not rerun at the crossings.

### 1.3 Start-up benches with the detector's preset

The start-up detector is now also preset while the bias generator is off (doc/design_notes.md, row 121), and the ramp_pdlow bench starts the macro from a supply ramp with pd held low. The start-up benches were run again at every crossing by `BENCHES="ramp_pdlow wake macro" JOBS=4 make crossings` on commit 7849cb4, and tools/crossings_table.py wrote the table below. ramp_pdlow vref_v is the lowest vref 60 us after ramps of 2, 3 and 5 us over the runs of the bench's three rows at the crossing's process and passives: at the crossing's own supply and temperature and, where the crossing does not set them, at -40 C with 1.62 and 1.98 V.

| Crossing | macro vref_v | wake t_wake_us | wake wake_overshoot_pct | wake wake_fall_pct | macro ramp_overshoot_pct |
|---|---|---|---|---|---|
| slow_cold | 1.173 | 9.454 | 0.009161 | 0.3143 | 0.005765 |
| fast_hot_1v62 | 1.174 | 4.753 | 0.0003332 | 0.7225 | 3.463 |
| slow_hot_1v98 | 1.172 | 6.554 | 0.004617 | 0.5292 | 0.001081 |
| ss_rc_low_cold | 1.172 | 5.609 | 0.231 | 0.3495 | 3.845 |
| ss_rc_low_1v98 | 1.172 | 6.703 | 0.9105 | 0.9107 | 6.192 |
| ff_rc_high_hot | 1.178 | 6.728 | 0.0005972 | 0.3873 | 0.3249 |
| ff_rc_high_1v98 | 1.178 | 6.569 | 0.003082 | 0.4483 | 0.1406 |

Every crossing starts from the ramp with pd held low (1.172 to 1.174 V 60 us after it). The wake falls by less than 1 % at every crossing: at fast_hot_1v62 it falls 0.72 %, against 1.12 % in section 1.2, so that crossing is no longer listed in signoff/pending. The ramp overshoot, missed at the locked corners, reaches 6.2 % at ss_rc_low_1v98. The other benches were not rerun at the crossings.

### 1.4 Wake after a short power-down

The wake_short bench, the wake after 2 us of power-down with 2.5 ns steps, was run at every crossing by `BENCHES="wake_short" JOBS=7 make crossings` on commit 3838cea, and tools/crossings_table.py wrote the table below. Its row sets 1.98 V, so the crossings that set no supply of their own (slow_cold, ss_rc_low_cold, ff_rc_high_hot) ran at 1.98 V too and repeat their 1.98 V neighbours.

| Crossing | wake_short t_wake_us |
|---|---|
| slow_cold | 10.23 |
| fast_hot_1v62 | 4.857 |
| slow_hot_1v98 | 6.933 |
| ss_rc_low_cold | 7.065 |
| ss_rc_low_1v98 | 7.065 |
| ff_rc_high_hot | 6.911 |
| ff_rc_high_1v98 | 6.911 |

Only slow_cold, that is slow transistors with high passives at -40 C, missed the 10 us on that commit (10.23 us, row wake_short_pd); with low passives the same wake took 7.06 us. Section 1.5 gives the figures with the landing after the assist.

### 1.5 Start-up benches with the landing after the assist

With the landing of doc/design_notes.md, row 130 (for about 0.2 us after the assist the amplifier's inputs are shorted and its output is held at a replica of its running level), the start-up benches were run again at every crossing by `BENCHES="wake wake_short macro ramp_pdlow" JOBS=4 make crossings` on the circuit of commit 105a428, and tools/crossings_table.py wrote the table below. As in section 1.4, the wake_short row sets 1.98 V, so the crossings that set no supply of their own repeat their 1.98 V neighbours in that column.

| Crossing | macro vref_v | wake t_wake_us | wake wake_overshoot_pct | wake wake_fall_pct | macro ramp_overshoot_pct | ramp_pdlow vref_v | wake_short t_wake_us |
|---|---|---|---|---|---|---|---|
| slow_cold | 1.173 | 9.428 | 0.004416 | 0.3209 | 0.004306 | 1.173 | 9.402 |
| fast_hot_1v62 | 1.174 | 4.434 | 0.0007706 | 0.4556 | 0.5009 | 1.173 | 4.641 |
| slow_hot_1v98 | 1.172 | 6.455 | 0.00111 | 0.5554 | 0.0009081 | 1.172 | 6.878 |
| ss_rc_low_cold | 1.172 | 5.653 | 0.1374 | 0.3576 | 0.1359 | 1.172 | 5.406 |
| ss_rc_low_1v98 | 1.172 | 5.183 | 0.144 | 0.4992 | 0.9789 | 1.172 | 5.406 |
| ff_rc_high_hot | 1.178 | 6.96 | 0.001263 | 0.4071 | 0.0006026 | 1.173 | 6.831 |
| ff_rc_high_1v98 | 1.178 | 6.461 | 0.0008022 | 0.4699 | 0.000457 | 1.174 | 6.831 |

Every wake row is met at every crossing: the wake takes at most 9.43 us (slow_cold), the wake after 2 us of power-down at most 9.40 us, and the wake falls at most 0.56 % (slow_hot_1v98). The supply-ramp peak stays under 1 % at every crossing (0.98 % at ss_rc_low_1v98, against 6.19 % in section 1.3), and the macro starts from the ramp with pd held low at every crossing.

## 2 Mismatch

`make mismatch-300` (tools/mismatch300.sh) ran the mismatch bench over 300 fixed-seed samples and the tc bench over 30 samples at typical, on commit 8482697 with the extracted core. tools/samples.py summarises the samples.

| Figure | Samples | Mean | Sigma | Lowest | Highest | Outside |
|---|---|---|---|---|---|---|
| VREF after start-up | 300, all started | 1248.4 mV | 6.88 mV | 1229.8 mV (sample 196) | 1267.6 mV (sample 232) | 11 above 1260 mV |
| Die TC, box method | 30, 27 printed | 16.0 ppm/C | 3.1 ppm/C | 11.7 ppm/C (sample 8) | 23.5 ppm/C (sample 3) | 15 of 27 above 15 ppm/C |

Every sample started. VREF's mean sits 11.6 mV below the top of its window, so 11 of 300 samples (3.7 %) settle above 1.26 V. Centring it further costs about 1 ppm/C of nominal TC for every 2 mV (section 1 of doc/design_notes.md), and the nominal TC comes first. Three of the 30 tc samples (10, 15 and 19) leave the VREF window at some temperature, so the bench prints no figure for them. Without trim a die's TC follows its VREF error, and this spread (sigma 3.1 ppm/C about a nominal of 12.9 ppm/C) is what the tester procedure must estimate.

The CI row vref_sigma stays at its 30 fixed samples. The project row wake_mismatch (the wake over 30 samples at slow_cold) gave 6.01 to 8.37 µs, mean 6.63 µs, in `signoff sim signoff/sokvar.toml wake --corner slow_cold --samples 30` on commit 8482697.

### 2.1 Rerun after the third milestone

The start-up, buffer and control changed after that run: the wake repair added devices to the EA and the buffer, and the control became the flow's routed netlist. The nominal VREF does not move, but the order of the devices does, and so the dies that the fixed seeds draw. `JOBS=7 make mismatch-300` was run again on commit 92be7f9, whose circuits are those of commit 7891600 (4 min 51 s on 8 cores).

| Figure | Samples | Mean | Sigma | Lowest | Highest | Outside |
|---|---|---|---|---|---|---|
| VREF after start-up | 300, all started | 1248.7 mV | 6.83 mV | 1228.1 mV (sample 86) | 1267.1 mV (sample 143) | 13 above 1260 mV |
| Die TC, box method | 30, 28 printed | 17.4 ppm/C | 4.0 ppm/C | 13.1 ppm/C (sample 26) | 30.4 ppm/C (sample 18) | 20 of 28 above 15 ppm/C |

Samples 19 and 30 leave the VREF window at some temperature, so the tc bench prints no figure for them. The two die-TC runs draw different dies. Every die with a figure stays under the 40 ppm/C of the corners, and most miss 15 ppm/C, so the die TC must be measured at test.

### 2.2 Rerun after the assist clamp

The clamp added two devices to the EA, so `JOBS=8 make mismatch-300` was run again on commit 9e99d3c (3 min 52 s on 8 cores).

| Figure | Samples | Mean | Sigma | Lowest | Highest | Outside |
|---|---|---|---|---|---|---|
| VREF after start-up | 300, all started | 1248.6 mV | 6.94 mV | 1228.7 mV (sample 86) | 1265.0 mV (sample 143) | 13 above 1260 mV |
| Die TC, box method | 30, 28 printed | 17.4 ppm/C | 4.0 ppm/C | 13.1 ppm/C (sample 26) | 30.7 ppm/C (sample 18) | 20 of 28 above 15 ppm/C |

Samples 19 and 30 again leave the VREF window at some temperature, so the tc bench prints no figure for them. In the same commit's CI run the project row wake_mismatch gave 7.44 to 9.57 µs (mean 8.58 µs) for 28 of the 30 dies at slow_cold. Samples 19 and 30 settle with vbg at 1.2608 V, above the window, and get no wake time.

### 2.3 Rerun with the hot-side correction

The correction's gate moved from va to a tap of a divider of vbg (doc/design_notes.md, section 1.1), which lowers VREF to about 1.174 V and the nominal box TC to 5.56 ppm/C. `JOBS=4 make mismatch-300` was run on commit 35ec9c7; the tc part was rerun by hand (`signoff sim signoff/sokvar.toml tc --corner typical --samples 30`) on the same circuit, after the script had stopped on the mismatch rows that the run misses. The script now goes on to its summaries after a missed row. The mismatch bench also prints the EA's closed-loop offset (va - vb, settled).

| Figure | Samples | Mean | Sigma | Lowest | Highest | Outside |
|---|---|---|---|---|---|---|
| VREF after start-up | 300, all started | 1173.5 mV | 6.24 mV | 1155.5 mV (sample 62) | 1188.2 mV (sample 295) | none outside 1140 to 1260 mV |
| EA input offset, va - vb | 300 | 0.014 mV | 0.528 mV | -1.237 mV (sample 246) | 1.467 mV (sample 235) | |
| Die TC, box method | 30, all printed | 10.7 ppm/C | 4.7 ppm/C | 4.8 ppm/C (sample 3) | 24.1 ppm/C (sample 21) | 6 of 30 above 15 ppm/C |

Every die now sits in the VREF window, with the worst 15.5 mV from its lower edge. On that commit the 30 CI dies gave an offset sigma of 0.384 mV and a VREF sigma of 5.31 mV, so the 300-die figures are about a third higher: the rows ea_offset_sigma (0.3 mV) and vref_sigma_mismatch (5 mV) are missed on both. The die TC over the same 30 samples fell from 17.4 +- 4.0 to 10.7 +- 4.7 ppm/C, and 6 of 30 dies (4, 12, 20, 21, 22, 27) stay above 15 ppm/C, which the slope trim must bring down. The start-up detector's end of the assist (doc/design_notes.md, row 95) added one device after this run, so the CI run draws other dies (VREF sigma 5.50 mV over its 30).

## 3 Trim over 300 dies

`make trim-300` runs the production flow through the pad over 300 dies at typical: the readings bench at -40 and 125 C at code 0 (1 Gohm and 10 pF on the pad), the tester's code for each die, one sweep of each die at its code, and a summary of the trimmed TC and VREF. `JOBS=5 make trim-300` on commit c5fa93e ran it on the extracted core and trim tree in about 2 h 10 min on 5 cores, beside other runs on the other 3, and printed TRIM 300 MET (build/trim300/summary.md):

| 300 dies at typical | Before trim | After trim |
|---|---|---|
| Box TC at or under 15 ppm/C | 247 of 300 (the tester's estimate from the pad) | 300 of 300 (trimmed sweep) |
| Box TC, mean | 10.49 ppm/C | 4.83 ppm/C |
| Box TC, worst | 33.29 ppm/C | 6.64 ppm/C (sample 160, code +10) |
| VREF outside 1.14 to 1.26 V at some temperature | | 0 of 300 |
| VREF at 27 C | | 1173.8 mV mean, 6.69 mV sigma, 1155.2 to 1197.7 mV |

Every die got a code, from -12 to +10 (codes: -12 x2, -10 x3, -9 x3, -7 x5, -6 x11, -5 x19, -4 x25, -3 x17, -2 x20, -1 x30, +0 x30, +1 x41, +2 x25, +3 x20, +4 x15, +5 x13, +6 x8, +7 x5, +8 x4, +9 x2, +10 x2), so no die came near the ends of -16 to 15. The TC before trim is the tester's box-method estimate from the two pad readings of each die (tools/tester_check.py's comparison put that estimate within 0.88 ppm/C of the swept TC on 30 dies of the same commit), read from the tester logs of the run; the dies were not swept at code 0. The vbe and ve2 read through the pad differ from the trimmed sweep of the same sample by at most 9.7 uV and from that of any other sample by at least 22.4 uV, so every reading belongs to its own die. An earlier run on 4 dies of the schematic core before the trim string was drawn gave 4 of 4 at or under 15 ppm/C. The crossings and make mismatch-300 have not been repeated on the circuits with the trim string.

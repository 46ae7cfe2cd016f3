===========================
Sokvar design review table
===========================

1 Findings on the plan
======================

The plan was reviewed for faults in ordinary operation, at limits and mode changes, and against its budgets. Each finding below names the case that failed, its severity, the fix and the bench, row or run that covers it. Figures are from ``signoff run signoff/sokvar.toml`` on the schematic at the three corners, in the clean-clone CI run of commit f309aa1.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - EA input ceiling at slow_cold: a pair of W/L 2.5 needs 0.75 to 0.80 V of VSG, and the tail collapses.
     - serious
     - pfet_01v8_lvt pair W=200 L=5 in weak inversion with its well on the common source, tail of two weak-inversion units.
     - function_corners, psrr_1khz and pm_core at slow_cold (met); the psrr bench prints the tail VSD (0.195 V at slow_cold).
   * - 2
     - PSRR at 1 kHz near 45 dB with the gate line held against vss.
     - serious
     - Second stage sinks from P0, so the gate line follows vdd; Cx cancels Cc's ripple current (section 2, case 1); Rd1 and Rd2 match the VSD of P1 to P3.
     - psrr_1khz at every corner (53.4 dB worst, slow_cold); the psrr bench prints the gate ripple ratio (1.003); the no_cx fault.
   * - 3
     - Core loop margin 15 to 42 deg with the pad on vb.
     - serious
     - va, vb and the bias gate are not on the mux; Cc and Rz set the UGF and zero with the pair's real capacitance.
     - pm_core at every corner, with the mux off and with ve2 on the pad (54.0 deg worst, fast_hot).
   * - 4
     - Pad error on vbg at 125 C of 1.34 mV (source impedance over 200 kohm).
     - serious
     - vbg is read through vref; the error is taken against the node with the mux off; diode leakage was checked to scale with the area given.
     - pad_error at every corner at 125 C (0.01 mV worst).
   * - 5
     - Gate of Ncorr on va lifts vbg to 1.266 V for a 1.5 mV bow.
     - serious
     - The sweep of Ncorr's length and gate node is recorded in the design notes; two L=20 devices on va stop at a 2.6 mV bow with vref at 1.249 V.
     - function_typical and function_corners (1.2464 to 1.249 V), tc_typical (12.6 ppm/C), the Ncorr sweep.
   * - 6
     - Power-down entry restarts the core or fights the pull-up through the kick; logic leakage of 25 cells.
     - serious
     - The kick sink needs nbias and is gated off by pd, the detector is preset armed, the beta multiplier and its start device stop. The control is 14 kit cells from the stock flow (10 when hand-written), whose resizer buffers the tgb nets rather than upsizing their drivers.
     - macro bench with pd pulses of 0.2, 1 and 3 us during start-up (met); wake; powerdown_current_stretch (72 nA at fast_hot, CI run of commit 7891600).
   * - 7
     - Entering va from an idle pad drops the core and only the kick restarts it; reading the bias gate stops every bias.
     - serious
     - The mux reads vref, vbe, ve2 and vss only.
     - tmux bench: every code entered from idle and from every other code, vref recovery printed (4.7 to 7.6 us over the corners).
   * - 8
     - A dead reference can pass the operating-point benches.
     - serious
     - tc, psrr, stab_core and stab_buffer start from the node voltages of a transient start-up and print no figure unless vbg, vref and the core current are in their windows at every point.
     - each of those benches; the idd, wake, tmux and mismatch benches check the same from their transients.
   * - 9
     - Wake at slow_cold of 8.8 to 10.8 us.
     - moderate
     - Core current 3 us at typical; Cc held at its running voltage in power-down; Rz raised for a faster, well-damped core loop.
     - wake at every corner (8.8 us worst, slow_cold); the no_kick fault.
   * - 10
     - Buffer with pfet_01v8 in mirror and output at slow_cold.
     - moderate
     - pfet_01v8_lvt mirror and output device.
     - function_corners and pm_buffer at slow_cold (met).
   * - 11
     - VREF spread with 0.35 um resistors.
     - moderate
     - Every resistor segment 1 um wide.
     - vref_sigma (6.3 mV over 30 samples).

2 Cases from the second review
==============================

The second review read the plan and the specification and raised two more cases. Both held for the plan.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Cc from o1 to the gate line draws the gate line's supply ripple out of o1, so the input pair must supply it and the PSRR falls to about 40 dB.
     - serious
     - Cx, equal to Cc, from vdd through Rx into the mirror diode, so the mirror cancels the ripple current. Its pole is hidden above 200 kHz by Rx and is inside the stab_core figures.
     - psrr_1khz (53.4 dB worst with Cx; 35.0 to 41.0 dB with Cx left out, ``signoff sim`` psrr at the three corners); the no_cx fault, caught by psrr_1khz.
   * - 2
     - The tc and psrr rows are specified on the extracted core, and no configuration checks the layout, so a drawn R1 connection of 180 ohm would pass.
     - serious
     - The core is drawn by layout/sokvar_core.py. signoff/sokvar_core.toml checks its DRC, LVS and extraction, and signoff/sokvar.toml gives it its layout key, so every macro bench, the tc and psrr rows among them, simulates the extracted core and fails when the GDS is missing. The drawn metal of the R1 and R2 paths, which extraction leaves out, is summed by the layout script (case 14).
     - signoff/sokvar_core.toml (core_balance, metal_r1_path, metal_r2_path, the q2_off_ve2 layout fault caught by lvs); tc and psrr rows on the extracted core.

3 Findings of the review of the corners, layout and tester plans
=================================================================

The plans for the corners, the drawn core and the tester procedure were reviewed against the built macro, with short single-corner benches on copies of the schematic. Each case below names its failing figure, the fix and the row or run that covers it. Figures marked CI are from the clean-clone ``signoff run`` named in the README; the others name their own run.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 12
     - Rd1 and Rd2 split into 55 units of the resistor unit make 195 kohm, because every unit carries a contact head. P1 and P2 then sit 48 mV below P3's VSD at slow_cold, and psrr_1khz falls to 16.7 dB at ff, 125 C and 1.62 V.
     - serious
     - P3 is identical to P1 and P2, and Rd1 and Rd2 are strings of the same unit as R2, a third of a unit above it, so the heads cancel and the three drains sit within 3 to 5 mV of each other at every corner. Offsets from a sixth to half a unit keep 53.7 dB or more at the supply and temperature ends.
     - psrr_1khz at every corner and the project row psrr_1khz_ends (1.62 and 1.98 V, -40 and 125 C at every corner); doc/crossings.md.
   * - 13
     - Wake: Cc's plate, held at vdd in power-down, lifted o1 on release and pulled the gate line down before any bias existed (vbg 12.5 % high at fast_hot); the unlatched detector toggled the kick five times at slow_cold.
     - serious
     - Cc stays on o1 through Rz, both at vss in power-down; an EA start assist charges Cc from four bias units until the core passes about a quarter of its current, with a fast detector; the detector is latched until pd. The buffer's Miller capacitor stays on vref, and the buffer holds vref at vss until a replica of its output device conducts. The assist's output is clamped at the gate voltage of a copy of the second stage. Overshoot 0.08 % and fall 0.47 % at worst (item R1 of section 4).
     - wake_overshoot_pct and wake_fall_pct at every corner (met, CI run of commit 9e99d3c), the 30-sample wake at slow_cold (wake_mismatch, 28 of 30 dies at most 9.57 us, two dies above the VREF window, pending); the no_assist fault.
   * - 14
     - Extraction is capacitance only, so metal in the R1 path is not simulated: 180 ohm between R1 and ve2 moves tc_typical by about 6 ppm/C unseen.
     - serious
     - The layout script sums the drawn metal and cuts of the R1 and R2 paths from its own wires and the kit's sheet and cut resistances.
     - the metal bench and the project row metal_r1_path (at most 10 ohm) in signoff/sokvar_core.toml.
   * - 15
     - The overshoot row alone misses a collapse: at slow_cold the peak after release was 0.17 % over, yet vref fell from 1.006 to 0.019 V.
     - moderate
     - A second figure, the largest fall of vref below its running maximum after release.
     - wake_fall_pct at every corner; the measurement's known-answer cases in tests/cases/excursion_*.sp.
   * - 16
     - Tester temperature: (vbe - ve2)/(kT/q) is 2.129, 2.106 and 2.102 at -40, 27 and 125 C rather than ln 8, because Ncorr draws part of Q2's current, so the textbook constant reads the die 4 to 6 K hot.
     - moderate
     - The tester procedure (tester/) takes r(T), 2.141 at -40 C to 2.115 at 125 C, and the typical VREF(T) from the simulated typical die, and states their residuals at the corners (0.55 ppm/C at most).
     - tests/test_tester.py (known answers with the Ncorr term, swapped insertions, missing and garbled readings) in make test; make tester-check (three corners within 0.69 ppm/C, 28 of 30 samples within 2 ppm/C, two samples without a box TC listed, commit 3989f02; three corners within 0.50 ppm/C and 30 of 30 samples within 0.88 ppm/C on commit c5fa93e).

4 Repairs to the first built macro
==================================

The netlists and benches of the first built macro were read, and the wake and mismatch benches were rerun with their nodes written out. Five repairs followed. Each names what failed, its severity, the fix and the row or run that covers it.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Wake: vref peaked at 1.81 V (45 % over) at fast_hot and rang; at slow_cold it rose to 0.98 V, fell to 0.02 V and restarted. Cc's plate and the buffer's Miller plate were held at vdd in power-down and kicked o1 on release.
     - serious
     - Both Miller capacitors stay on their nodes in power-down; an EA start assist slews Cc from four bias units; the kick detector is latched until pd. The assist's detector was made fast (small nc and run nodes), so the assist stops at about a quarter of the core current before the gate line runs past its level, and the buffer holds vref at vss until a replica of its output device conducts, latched once a wake. The assist's output is clamped at the gate voltage of a copy of the second stage that carries its four units, which bounds the amplifier's windup on a slow supply ramp. With the extracted core the overshoot after release is at most 0.08 % and the fall at most 0.47 % (doc/design_notes.md, rows 42 to 45 and 65). Open: vref overshoots up to 2.5 % on the supply ramp (11.6 % before the clamp), and at ff, 125 C and 1.62 V the wake overshoots 1.7 % and falls 2.9 %.
     - wake_overshoot_pct and wake_fall_pct (met), ramp_overshoot_pct (missed, in signoff/pending), the no_assist fault.
   * - R2
     - Wake margin: 8.8 us at slow_cold against 10 us.
     - moderate
     - The assist slews the gate line about 0.4 V/us; bias start (0.65 us), that slew (to about 4.7 us) and the buffer's slew from vss after the output hold (about 1.7 us) limit it. 8.52 us at slow_cold with the assist's clamp (7.32 us before it); the 6 us aim was not reached.
     - wake at every corner; wake_mismatch, 30 samples at slow_cold (7.44 to 9.57 us in 28 dies, two dies above the VREF window, pending).
   * - R3
     - Rd1 and Rd2 were single 550 um resistors, so the layout would have had two resistor units.
     - moderate
     - Rd1 and Rd2 are strings of the W=1 L=10 unit, a third of a unit above R2 (case 12).
     - lvs of signoff/sokvar_core.toml; psrr_1khz_ends.
   * - R4
     - PSRR at the supply ends was a cancellation: 45.3 to 55.5 dB at ff, 125 C, 1.62 V, depending on Rd by single units.
     - serious
     - P1 to P3 identical, the tilt trimmed by R2 alone, Rd a third of a unit above R2 (case 12). The EA's input-referred supply term remains the main contribution.
     - psrr_1khz and psrr_1khz_ends at every corner (54.0 dB worst on the schematic); doc/crossings.md.
   * - R5
     - TC stretch and centring: 12.55 ppm/C, and 18 of 300 samples above 1.26 V.
     - moderate
     - A finer sweep of Ncorr's W and stack with the tilt in twelfths of an R2 unit (doc/design_notes.md, section 1). The point with the lowest TC was kept (12.87 ppm/C on the extracted core), because tc_typical is binding; VREF moved down 1 mV, and 11 of 300 samples remain above 1.26 V. The 10 ppm/C stretch row is missed.
     - tc_typical, tc_corners, tc_typical_stretch; make mismatch-300 (doc/crossings.md).

5 Findings of the review of the landed macro
============================================

The landed macro of the third milestone was run beyond CI (the wake bench over 30 samples at each corner, the tc bench over 60 samples, the noise and PSRR benches at three corners) and read block by block. Each case below names its failing figure, the fix and the row or run that covers it. Figures marked full run come from ``signoff sim signoff/sokvar.toml`` of every bench at its rows' corners and samples on commit 1a22947 (extracted core), whose circuits are those of the clean-clone CI run named in the README.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 17
     - Wake over mismatch: at fast_hot 3 of 28 dies overshot by more than 1 % (worst 4.9 %) and 8 of 28 fell by more than 1 % (worst 7.5 %); vbg reached 1.40 V on sample 2 at the end of the start assist, and the buffer's hold, released on the buffer's own readiness, passed it on. The overshoot and fall rows judged only the nominal die.
     - serious
     - Rows over 30 dies at typical, slow_cold and fast_hot. Attempts at the start-up, the assist's detector and a buffer input hold are recorded (doc/design_notes.md, rows 70 to 76 and 83 to 88); none made every die clean. The cause is structural: the assist ends a full-rate slew of the gate line inside the core's narrow turn-on window, vb - va reads about +87 mV while va and vb still charge, and the buffer's ready latch can set during its o1's slew. With the hot-side core and the assist ended by the start-up detector's latch (doc/design_notes.md, row 95) the overshoot is met on all 90 dies (0.50 % worst), the fall is not (2.25 % worst, 6 of 90 dies).
     - wake_overshoot_mismatch (met, full run), wake_fall_mismatch and wake_mismatch (missed, in signoff/pending).
   * - 18
     - Die TC over mismatch: 17.0 +- 3.9 ppm/C over 60 dies, 39 above 15 ppm/C, while the nominal die held 13.1.
     - serious
     - The hot-side correction (doc/design_notes.md, section 1.1) lowers the nominal bow from 2.6 to about 1 mV, so the die TC over 30 dies at typical fell to 10.7 +- 4.7 ppm/C, with 6 of 30 above 15 ppm/C. The slope trim from the two insertions is not built.
     - tc_typical and tc_typical_stretch (5.56 ppm/C, full run); make mismatch-300 on commit 35ec9c7 (doc/crossings.md, section 2.3); the trim rows of section 6 (trim_tc, trim_tc_corners, trim_tc_stretch).
   * - 19
     - A trim at one temperature would take the constant part of a die's error for a slope and leave the dies at 21.5 +- 7.5 ppm/C.
     - serious
     - The tester takes the code from both insertions (section 6).
     - tests/test_tester.py (the trim dies trim_up and trim_down, on which a trim at 27 C would pick -4 and +5 against +6 and -8); trim_tc over 30 dies.
   * - 20
     - VREF window: 13 of 300 dies above 1.26 V, and two of the 30 dies at slow_cold left wake_mismatch without a figure.
     - serious
     - The hot-side correction lets R2/R1 fall and sets VREF at 1.1736 V at typical, so every die sits in its window (300 of 300 from 1155.5 to 1188.2 mV). The EA offset was cut to 0.239 mV sigma by a larger pair and a degenerated mirror (doc/design_notes.md, row 82), but that EA breaks the wake and was not taken; the offset stays at 0.384 mV over 30 dies.
     - vref_window_mismatch (met at typical and slow_cold, full run); ea_offset_sigma and vref_sigma_mismatch (missed, in signoff/pending); make mismatch-300.
   * - 21
     - Supply path above the core loop's crossover: PSRR 6.0 dB at 100 kHz and -1.1 dB at 1 MHz at fast_hot, and the 2.5 % peak of the 20 us supply ramp.
     - moderate
     - Left to a later design of the supply path. With the hot-side core the ramp peak is 0.92 % at fast_hot and 1.73 % at typical (full run).
     - ramp_overshoot_pct (missed, in signoff/pending, with its analysis in doc/design_notes.md, rows 35, 40, 41 and 63 to 68).

6 Findings of the review of the trim plan
=========================================

The findings below came from the review of the trim plan against the built macro of commit 6b56cf6, with short benches on scratch copies of it. Each case names its failing figure, the fix in this design and the row or run that covers it. Figures marked full run come from ``signoff sim signoff/sokvar.toml`` of every bench at its rows' corners and samples on commit b0263a6 (extracted core).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 22
     - Taps above code 0 lift P3's drain while Rd1 and Rd2 stay, and PSRR at ff, 125 C, 1.62 V falls from 60.3 to 37.6 dB; the top of the string would fail every window check under the name vbg.
     - serious
     - P3's drain is the top of the string (r2_top), two units above vbg; Rd1 and Rd2 gained the same two units (46 units, R2 from r2_top less 1 7/12). The code-0 tap keeps the name vbg.
     - psrr_1khz_ends at codes -16, 0 and 15 (at least 53.8 dB on the extracted core, commit 137efaa; full run); core_balance.
   * - 23
     - A one-hot decoder in kit cells made the wake bench 9 times slower and raised the power-down current.
     - serious
     - A tree of 62 PMOS switches driven by the bits and their complements from the control, 5 bits. A first tree of 254 switches for 7 bits ran the wake bench 2.9 times as long (doc/design_notes.md, row 99), so the step and range were rescaled from the hot-side core's spread (section 4 of the design notes). The wake bench runs 1.39 to 1.46 times as long as before on the extracted core, the power-down current rose by 5 nA.
     - wake and idd benches, timed side by side with commit b17f6a2; powerdown_current_stretch.
   * - 24
     - A hold released only once the core regulates leaves the buffer's loop open, and vref peaks at 1.81 V.
     - serious
     - Not used; the assist ends for good once the start-up detector latches (finding 17).
     - wake_overshoot_mismatch (met, full run), wake_fall_mismatch (missed, 3 of 90 dies, in signoff/pending).
   * - 25
     - A 4 mV VREF sigma cannot come from the offset alone; 0 of 300 dies outside the window then needs the trimmed VREF.
     - serious
     - Row at 5 mV; the trim moves each die's level by its code times the step, so the trimmed VREF keeps the constant part and the level change of its code.
     - vref_sigma_mismatch (missed, pending); trim.vref_mv over 30 dies (1156.8 to 1188.4 mV after trim, every bench on commit c5fa93e); make trim-300 (0 of 300 dies outside 1.14 to 1.26 V after trim, commit c5fa93e).
   * - 26
     - A 0.3 mV step of one 100 ohm segment would be mostly contact head, with its own TC.
     - serious
     - Each coarse unit around vbg carries 11 whole units in parallel, so each step is a twelfth of a whole unit's drop. The tester and the model still carry the simulated step(T) (tester/typical.csv, model parameters step0 to step2).
     - trim_tc over 30 dies; model_vref_ends (project row) at codes -16 and 15.
   * - 27
     - The new wake rows left out typical.
     - moderate
     - Typical is among their corners.
     - wake_overshoot_mismatch and wake_fall_mismatch.
   * - 28
     - A 1:24 emitter ratio needs a 7 x 7 array and cannot lower the input-referred offset.
     - moderate
     - Not taken.
     - ea_offset_sigma (pending).
   * - 29
     - Codes beyond the taps would clamp, and a linearity check would fail.
     - moderate
     - Every code from -16 to 15 has its own tap; the tester flags a best code beyond the range with its own exit status.
     - trim_step_mv and trim_dnl_lsb at typical (0.858 mV and 0.008 LSB, full run); the fault trim_taps_swapped (1.00 LSB); tests/test_tester.py (beyond_high and beyond_low dies).

7 Faults found in the built macro
=================================

Each figure comes from the run named in doc/design_notes.md, rows 121 and 123.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 28 30

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 30
     - Supply ramp with pd held low: the detector latched before the bias ran; vref 0.36 V 60 us later at ff, -40 C.
     - serious
     - XNds presets det while the bias start device senses no bias.
     - start_pdlow, start_pdlow_ff_cold_1v62 and _1v98; fault no_det_preset.
   * - 31
     - Wake after 2 us of power-down at slow_cold, 1.98 V: 10.24 us, as o1 steps down when the assist hands over.
     - moderate
     - Landing: inputs shorted, o1 held at its running level for 0.2 us; 9.40 us.
     - wake_short_pd; crossings; fault no_landing.

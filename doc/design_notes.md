# Sokvar design notes

## 1 Curvature correction

Ncorr (nfet_01v8) draws its current from ve2, the emitter node of the eight Q2 units, and is placed inside the core loop. In the first cut its gate was on va, where the current is largest cold, so the cold end of vbg is lifted and R2/R1 must rise to restore the tilt. P1 to P3 are identical, and the tilt is set by R2 alone: whole units plus a fraction made of whole units in parallel (a quarter is four units in parallel), in steps of a twelfth of a unit. A twelfth moves vref by about 1 mV and tc_ppm by about 1.3 ppm/C near the best tilt, and a half unit by 8 to 10 ppm/C. In the va sweep below Rd1 and Rd2 follow R2 at every point, a third of a unit above it.

Each point of the sweeps below is the best tilt of one Ncorr size. The figures are the tc bench's tc_ppm and the vref range over -40 to 125 °C, on the schematic at typical. `tools/ncorr_sweep.sh` (make ncorr-sweep) copies the macro for each point, rewrites Ncorr and the R2, Rd1 and Rd2 strings, and runs `signoff sim signoff/sokvar.toml tc --corner typical` on the copy. It steps R2 by halves over a range, then by sixths and twelfths around the best value.

The sweep was run on 2026-12-25 on the circuit of this commit, apart from Ncorr and the strings. Rows marked A come from `JOBS=2 tools/ncorr_sweep.sh` (R2 from 47.5 to 50.5 units), rows marked B from `JOBS=2 tools/ncorr_sweep.sh --points "0.44:20,20:va;0.46:20,20:va;0.48:20,20:va" --coarse 49:49.5`.

| Ncorr W | Ncorr L in series | Gate | Best R2 | tc_ppm | vref over -40 to 125 C | Run |
|---|---|---|---|---|---|---|
| 0.42 um | 20 + 20 um | va | 49 1/6 units | 13.35 | 1.2444 to 1.2471 V | A |
| 0.44 um | 20 + 20 um | va | 49 1/6 units | 13.57 | 1.2444 to 1.2472 V | B |
| 0.46 um | 20 + 20 um | va | 49 1/4 units | 13.15 | 1.2455 to 1.2483 V | B |
| 0.48 um | 20 + 20 um | va | 49 1/4 units | 12.84 | 1.2457 to 1.2483 V | B |
| 0.5 um | 20 + 20 um | va | 49 1/3 units | 13.01 | 1.2467 to 1.2493 V | A |
| 0.42 um | 15 + 15 + 15 um | va | 49 units | 14.43 | 1.2419 to 1.2449 V | A |
| 0.5 um | 15 + 15 + 15 um | va | 49 1/12 units | 14.11 | 1.2432 to 1.2461 V | A |
| 0.42 um | 16 + 16 + 16 um | va | 48 11/12 units | 15.18 | 1.2407 to 1.2438 V | A |
| 0.5 um | 16 + 16 + 16 um | va | 49 1/12 units | 14.27 | 1.2430 to 1.2460 V | A |
| 0.42 um | 17 + 17 + 17 um | va | 48 11/12 units | 15.31 | 1.2406 to 1.2437 V | A |
| 0.5 um | 17 + 17 + 17 um | va | 49 units | 14.39 | 1.2419 to 1.2449 V | A |
| 0.42 um | 18 + 18 + 18 um | va | 48 5/6 units | 15.71 | 1.2394 to 1.2426 V | A |
| 0.5 um | 18 + 18 + 18 um | va | 48 11/12 units | 15.24 | 1.2407 to 1.2438 V | A |
| 0.42 um | 19 + 19 + 19 um | va | 48 5/6 units | 15.80 | 1.2393 to 1.2426 V | A |
| 0.5 um | 19 + 19 + 19 um | va | 48 11/12 units | 15.10 | 1.2406 to 1.2437 V | A |
| 0.42 um | 20 + 20 + 20 um | va | 48 3/4 units | 16.38 | 1.2382 to 1.2415 V | A |
| 0.5 um | 20 + 20 + 20 um | va | 48 5/6 units | 15.81 | 1.2394 to 1.2427 V | A |

Two devices of L=20 µm give the lowest residual bow, about 2.6 mV, and between W 0.42 and 0.5 µm the bow hardly changes while the best tilt moves by a twelfth of a unit. Three-device stacks correct less. From L=45 to 60 µm every 2 mV taken off vref costs about 1 ppm/C, and no point at or under 15 ppm/C has its highest vref below 1.244 V. Centring VREF for 300 samples needs a mean under 1.239 V.

The first cut used W 0.48 µm, two L=20 µm in series with the gate on va, and R2 = 49 1/4 units (12.84 ppm/C on the schematic, 13.13 on the extracted core, vref near 1.248 V). Its residual was a plain parabola of about 2.6 mV peaking near 40 °C, and the cost of the va gate in level left VREF off the centre of its window, with 13 of 300 dies above 1.26 V.

### 1.1 Hot-side gate on a divider of vbg

Every node of the core near 0.5 V falls with temperature, and the taps of R2, Rd1 and Rd2 sit at VBE plus a fraction of the PTAT term, so the hot-side variant needs a divider of vbg. Ncorr's gate on a flat node near its threshold gives a current that grows steeply hot, which flattens the hot end, lets R2/R1 fall and lowers vbg. With the divider, vbg (1 + R2/Rdiv) = VBE3 + R2 I, so vbg falls by about 0.45 of the divider's share of P3's current. To keep that small the divider needs several Mohm: 56 units of res_high_po W=0.35 L=100 (about 100 kohm each, 0.21 µA from vbg). The sweep tool takes such a gate as `tap:N:K:S` (N divider units, the tap K units above vss, S units in Ncorr's source).

Scratch decks with an ideal gate voltage came first. A flat gate on W=0.48 (one to eight L=20 devices) left the bow at 4.1 to 4.4 mV, because the current stays under 100 nA at 125 °C. A single L=20 device of W 2 to 40 µm at 0.25 to 0.55 V cut the bow to 0.7 to 1.3 mV for 100 to 200 nA at 125 °C. A gate on a PTAT node (a fraction of vb - ve2) did no better than 1.86 mV and ran into false operating points from W=10 µm, since that loop turns positive.

The table gives the best tilt of each point on the divider, schematic, typical, tc bench. Run C is `JOBS=2 tools/ncorr_sweep.sh --points "20:20:tap:56:20;12:20:tap:56:21;34:20:tap:56:19" --coarse 45.5:47 --rd-offset -3 --run C`, run D `--points "8.5:5:tap:56:19;8.5:5:tap:56:20;6.8:4:tap:56:19;6.8:4:tap:56:20" --coarse 45.5:47 --rd-offset -3 --run D`, run E `--points "8.5:5:tap:56:19" --coarse 46:46.5 --rd-offset=-5/3 --run E` and run F `--points "8.5:5:tap:56:20:2;8.5:5:tap:56:21:2;8.5:5:tap:56:20:1;8.5:5:tap:56:21:1" --coarse 45.5:47 --rd-offset=-5/3 --run F`, each with JOBS=2 on commit 4dca653 or its successor with the source unit.

| Tap | Units in Ncorr's source | Ncorr W | Ncorr L | Best R2 | tc_ppm | vref over -40 to 125 C | Run |
|---|---|---|---|---|---|---|---|
| 20/56 | 0 | 20 um | 20 um | 46 5/12 units | 7.42 | 1.1771 to 1.1785 V | C |
| 21/56 | 0 | 12 um | 20 um | 46 7/12 units | 9.31 | 1.1784 to 1.1802 V | C |
| 19/56 | 0 | 34 um | 20 um | 46 1/6 units | 4.89 | 1.1752 to 1.1762 V | C |
| 19/56 | 0 | 8.5 um | 5 um | 46 5/12 units | 6.30 | 1.1770 to 1.1783 V | D |
| 20/56 | 0 | 8.5 um | 5 um | 45 3/4 units | 4.93 | 1.1717 to 1.1726 V | D |
| 19/56 | 0 | 6.8 um | 4 um | 46 1/2 units | 6.98 | 1.1776 to 1.1789 V | D |
| 20/56 | 0 | 6.8 um | 4 um | 46 units | 4.61 | 1.1740 to 1.1749 V | D |
| 19/56 | 0 | 8.5 um | 5 um | 46 5/12 units | 6.52 | 1.1772 to 1.1784 V | E |
| 20/56 | 2 | 8.5 um | 5 um | 46 7/12 units | 11.22 | 1.1785 to 1.1807 V | F |
| 21/56 | 2 | 8.5 um | 5 um | 46 1/6 units | 11.18 | 1.1754 to 1.1775 V | F |
| 20/56 | 1 | 8.5 um | 5 um | 46 1/4 units | 7.27 | 1.1760 to 1.1774 V | F |
| 21/56 | 1 | 8.5 um | 5 um | 45 3/4 units | 5.60 | 1.1724 to 1.1735 V | F |
| 21/57 from r2_top | 1 | 8.5 um | 5 um | 45 3/4 units | 4.78 | 1.1726 to 1.1736 V | G |

Near the best tilt the bow is about 1 mV, and one twelfth of an R2 unit moves tc_ppm by 0.7 to 4 ppm/C. The large W=34 L=20 device of run C lagged vbg by 3 to 4 µs on a wake, since its 680 µm² of gate sits on the tap's 1.3 Mohm (row 89), so W=8.5 L=5 (42 µm², the same W/L) was taken. One divider unit in Ncorr's source bounds the loop from vbg through the tap and Ncorr back to vbg, which is positive (row 91).

Run G, on the core with the trim string, is `tools/ncorr_sweep.py --jobs 2 --points "8.5:5:tap:57:21:1" --coarse 45.25:46.25 --rd-offset=-5/3 --run G`, with R2 below vbg swept from 45 1/4 to 46 1/4 units (18.81, 13.49, 8.54, 6.26, 4.78, 6.07, 7.93, 13.00 and 18.97 ppm/C). The divider there hangs from P3's drain (r2_top), two units above vbg, with one more unit, so that its tap stays near 0.44 V.

The design used the last F row until the trim string came: tap 21/56, one unit in the source, Ncorr W=8.5 L=5, R2 = 45 3/4 units, and Rd1 and Rd2 at R2 - 1 2/3 units for the PSRR balance (row 90). On the extracted core the box TC is 5.56 / 10.86 / 10.14 ppm/C at typical / slow_cold / fast_hot, and VREF sits at 1.1725 to 1.1736 V over temperature at typical (`signoff sim signoff/sokvar.toml tc --corner typical,slow_cold,fast_hot`, commit 35ec9c7). At 45 5/6 units the extracted TC was 6.92 ppm/C.

## 2 Failures met and their fixes

Each entry gives what failed, its cause, the fix and the run that showed it. Runs named `sim BENCH CORNER` are `signoff sim signoff/sokvar.toml BENCH --corner CORNER` on the circuit of that time; scratch runs were plain ngspice decks that are not kept.

| # | What failed | Cause | Fix | Run |
|---|---|---|---|---|
| 1 | Start device of the beta multiplier half on while the bias ran (st at 0.48 V), bias current not set by Rb | The weak inverter's pull-up (one W=0.42 L=20 PMOS) was as strong as its pull-down | Four L=20 PMOS in series, pull-down W=2 | scratch start-up deck, typical |
| 2 | BSIM4 parameter check aborts a plain ngspice run at slow_cold (Pclm negative) | pfet_01v8 W=0.42 L=20 falls in a bad model bin at ss | W=0.5 L=20 | `sim wake slow_cold`, bsim4v5.out |
| 3 | Transmission gates with pfet_01v8 had a dead band near 1 V at slow_cold (over 1 Mohm) | PMOS threshold near 0.9 V and NMOS body effect | pfet_01v8_lvt W=24 L=0.5 in each gate, Ron at most 7.2 kohm | scratch Ron sweep, slow_cold |
| 4 | About 1 µA of false current from the kit's protection diodes | The kit's 0.6 nohm series resistance is lost in double precision near 1 V | rs_int=0 on both diodes, as in the kit's own ESD wrappers | scratch diode deck, fast_hot |
| 5 | vref 1.279 V and PSRR 23 dB at fast_hot | EA mirror (W=4 L=4) needed 0.57 V of VGS, so the pair's drains sat above its inputs and the pair left saturation (first-stage gain 14) | Mirror W=40 L=8 in weak inversion, second stage W=60 L=8 | `sim psrr fast_hot` |
| 6 | 3 mV of EA offset at fast_hot | Power-down PMOS of L=0.15 on o1 leaks 74 nA at fast_hot | Every power-down PMOS on an analog node at L=1 (1.5 pA) | `sim psrr fast_hot`, scratch leakage deck |
| 7 | PSRR 44 dB at slow_cold | P3 runs at 0.37 V of VSD and P1, P2 at 0.8 V, so their output conductances differ by 23 nS, which the loop cannot cancel | Rd1 and Rd2 (about R2) lift the P1 and P2 drains to about vbg: PSRR 53.4 dB | `sim psrr slow_cold` |
| 8 | Core phase margin 43 deg with Cx on d1 | Cx loaded the mirror diode and put its pole at 300 kHz | Cx reaches d1 through Rx = 195 kohm | `sim stab_core typical` |
| 9 | Wake 11.4 µs at typical and 17.8 µs at slow_cold | In power-down o1 was low and the gate line at vdd, so Cc had to slew 1.8 V on wake | Both plates of Cc held at vdd in power-down, Cc switched to o1 on wake | `signoff run` wake row |
| 10 | 22.6 µA in power-down with o1 pulled to vdd (an intermediate attempt at 9) | o1 forward-biased the pair's drain into its well, and the pair fed the mirror diode | Dropped, o1 is pulled low and Cc is switched instead | `sim idd typical` |
| 11 | Wake 11.6 µs at slow_cold after fix 9 | Once the kick stops, the EA must raise o1 by 0.27 V with a 130 kHz loop | Rz from 20 to 130 kohm and Cc from 4 to 3.2 pF: UGF 170 kHz and PM 70 deg at slow_cold, 54 deg at fast_hot, wake 8.8 µs | `sim stab_core`, `sim wake` at slow_cold and fast_hot |
| 12 | tc_ppm 15.6 where the converged sweep gives 12.5 | signoff runs ngspice in its hsa compatibility mode, where the default reltol leaves 0.5 mV of scatter in the temperature sweep | `option reltol=1e-5` for the operating-point part of the tc, psrr and stab benches | `sim tc typical`, same deck with and without the option |
| 13 | Pad error 0.67 mV on ve2 at 125 C | Entering ve2 from idle drags it to 0.09 V, and the core takes about 10 µs to recover, longer than the 8 µs dwell | The bench dwells 16 µs a code and prints vref's recovery (4.7 to 7.6 µs over the corners) | `sim tmux typical` |
| 14 | VREF sigma 18.1 mV | EA mirror W=4 L=4 and buffer mirror W=16 L=2 dominated | EA mirror W=40 L=8, buffer pair W=16 L=4 and mirror W=8 L=4 (buffer 0.98 mV), sigma 6.3 mV | `signoff run` vref_sigma row |
| 15 | Buffer phase margin 17 deg in its first cut, 4.1 mV of systematic offset at fast_hot | Low output-stage gm, and output devices at a quarter of the mirror's current density | Shorter output devices at the mirror's VSG, larger nulling resistor | scratch buffer decks, three corners |
| 16 | `.nodeset` with a parameter on a hierarchical node is a syntax error in ngspice | ngspice's parser | sokvar_open brings the core and bias nodes out as ports, and the benches set them at the top level | `sim psrr typical` |
| 17 | A measurement fragment run with `source` replaced the circuit, so the stab benches' second `op` ran on an empty one | A fragment with an ordinary title line is loaded as a new circuit | Fragments start with the `*ng_script` title | fragment checks in tests/cases |
| 18 | Magic LU.3 at 16 places on the PMOS row | With L = 14 µm the drains sat 15.4 µm from the only n-tap, above the sources | Second n-tap row under the drains, tied to vdd through the dummies' li | `signoff run signoff/sokvar_core.toml --only drc` |
| 19 | Magic LU.2 at the source end of Ncorr | The 41 µm stack reached 24 µm past the PNP array's collector taps | Substrate tap along Ncorr's source half, under the vss strap | `signoff run signoff/sokvar_core.toml --only drc` |
| 20 | Magic met1.3a at the emitter-hole corners of one Q2 unit | A solid vss met1 plane over the dummy PNPs was wide metal (over 3 µm), and its 0.28 µm spacing rule trips at the hole corners | Every cell keeps its emitter hole, and dummy emitters reach the collector ring through met2 | `signoff run signoff/sokvar_core.toml --only drc` |
| 21 | licon.2, ct.2, via.2 (KLayout) and mcon.2 (Magic) in cut arrays | Each cut was rounded to the 5 nm grid on its own, so some spacings came out 5 nm short | The array origin is rounded down to the grid once, and the cuts step from it | `signoff run signoff/sokvar_core.toml --only drc` |
| 22 | LVS: XRd1 and XRd2 L=550 in the schematic, L=500 in the layout | The layout draws Rd1 and Rd2 as 50 units of L=10, and the schematic still had one 550 µm device | The schematic's Rd1 and Rd2 became strings of the unit (section 1) | `signoff extract signoff/sokvar_core.toml` |
| 23 | vref peaked at 1.81 V at fast_hot within 0.3 µs of release | The buffer's Miller plate, held at vdd in pd and joined to vref at 0 V, pulled o1 down through XCC while nbias was still 0 | XCC stays on vref, with o1 at vdd and vref at vss in pd | `sim wake fast_hot`, scratch wake waveforms |
| 24 | The gate line fell from 1.98 to 1.02 V before any bias existed, and vbg peaked 12.5 % high at fast_hot | Cc's plate, held at vdd in pd, lifted o1 to 0.56 V when joined to it | Cc stays on o1 through Rz, and both sit at vss in pd | scratch wake waveforms, fast_hot |
| 25 | The kick toggled five times at slow_cold | The detector had no latch and the core current hovered at its threshold | XPl0 and XPl1 latch the detector until pd | scratch wake waveforms, slow_cold |
| 26 | With Cc held low and the kick latched, the core collapsed after the kick (12.8 µs, 39 % fall of vbg at slow_cold) | The gate-line kick drags o1 to vss through Cc, so XN2 is off when the kick ends | An EA start assist charges Cc from four bias units, with Rz shorted, below about 6 % core current; the kick is one unit | scratch wake decks, three corners |
| 27 | An assist stopping at half the core current overshot vbg by 8 % at slow_cold and 35 % at fast_hot | XN2 carries the gate line's charging current when the assist ends, and o1 lags cc through Rz | The assist threshold is about 6 %, and Rz is shorted while the assist runs | scratch wake decks, three corners |
| 28 | pm_buffer dropped to 49.4° at fast_hot | XMSW's on-resistance had been part of the nulling resistance | XRZ from L=140 to L=160 (53.8°) | `sim stab_buffer fast_hot` |
| 29 | PSRR 48.5 dB at ff, 125 C, 1.62 V with Rd split into 50 units and P3 at 29.6 um (45.3 dB with 49 units, 50.4 dB with P3 = P1 and Rd = R2) | The EA's input-referred supply term (0.22 mV/V, flat from 10 Hz to 1 kHz) reaches vbg about 11 times larger, and the buffer adds 0.8 mV/V. The single Rd had cancelled it with a 2.4 mV VSD offset and P3's narrower width, where the gds/I of P1 to P3 (7 %/V at 0.37 V VSD) moves about 0.1 %/V per mV | P3 = P1, and Rd1 and Rd2 = R2 + 1/3 unit (drains 3 to 5 mV above vbg). Offsets from 1/6 to 1/2 unit keep 53.7 dB or more at all 12 supply and temperature ends | scratch psrr copies with ripple prints at fast_hot, vdd 1.62; `sim psrr` at the three corners with `--at vdd=1.62,1.98 --at temp=-40,125` on copies with offsets from 0 to 1 unit |
| 30 | PSRR 21.5 dB at ff, -40 C, 1.98 V with P1 to P3 at the same area and W=42 L=10 (W=60 L=7 and W=84 L=5 collapsed at ff, 125 C, 1.62 V) | The start-up detector's copy of P1 (W=20 L=14) falls below its 1 uA unit at the lower VSG, so the kick stays partly on and sinks 0.77 uA from the gate line | P0 to P3 keep L=14 and the W/L of the detector copy | scratch psrr copies at fast_hot, vdd 1.98, -40 C |
| 31 | With the tilt trimmed by P3's width, P1 to P3 were not identical, and one 0.2 um step was about a third of an R2 unit (a half unit moves tc_ppm by 8 to 10 ppm/C) | The tilt steps were too coarse and the trim unbalanced the P1 to P3 drains | The tilt is trimmed by R2 in twelfths of a unit, made of whole units in parallel | `JOBS=2 tools/ncorr_sweep.sh` |
| 32 | vbg falls to -0.28 V after release (fall 23.2 % at typical, 19.6 % at slow_cold, 24.2 % at fast_hot) | The kit's models give 40 % of P3's channel charge to its drain while the gate line slews through threshold, and vbg has no path to vss near 0 V | Open. Holding vbg at vss until the assist ends gave 1.19 % at slow_cold in a scratch deck | `sim wake typical`; scratch wake decks with P3's current and with the model's xpart = 1 |
| 33 | vbg falls from 1.16 to 0.93 V after the assist ends (typical) | vb is left 0.16 V above va by the zero-current state, so the EA pulls o1 down 0.27 V when the assist stops | Open. Injecting 30 nA into va raised vbg's overshoot to 12.9 % | scratch wake deck, typical |
| 34 | vref +33 mV and -23 mV near 0 V at the start (wake_fall_pct 4.8 % at typical) | Charge from the eight output sinks as nbias rises, then through XCC as the buffer's o1 falls before the output conducts | Open. A filter on the sink gates cut the first glitch to 19 mV but made fast_hot overshoot 12.5 % | scratch wake decks, typical and fast_hot |
| 35 | vref 19 to 21 % above its settled value during the supply-ramp start (slow_cold, typical) | The assist runs while vdd is too low for the core and drives the gate line to 0.15 V | Open. The macro bench prints the ramp peak and the row ramp_overshoot_pct holds it | `sim macro` at three corners; commit 36497ff in a scratch deck |
| 36 | The no_kick fault was caught by no row | The assist starts the core, so the kick is redundant in every bench | The start-up fault is the assist's switch left out (no_assist), wake 14.1 µs at typical | `signoff sim signoff/sokvar.toml wake --corner typical --samples 0` on a patched scratch copy |
| 37 | LVS: 21 resistors and 40 nets in the layout against 9 and 16 in the schematic | The met2 strap over the heads ran from the chain's first unit to its second, and in the right half the chain runs right to left, so the strap stopped short of both end pads | The strap spans the lowest to the highest position of both ends | `signoff extract signoff/sokvar_core.toml` |
| 38 | The core bench found no balance point at ss, -40 C, 1.62 V with the resistors low | The gate-line sweep stopped at 0.3 V, and there the core needs a VSG above 1.32 V | The sweep runs down to 0 V | `make crossings` (ss_rc_low_cold), `signoff sim crossings/sokvar_crossings.toml core --corner slow_cold_rc_low` |
| 39 | The wake at fast_hot overshoots 7.8 % and falls 9.2 % with the extracted core, against 0.45 % and 4.6 % on the schematic | The assist's run node falls only 1.5 µs after release, when the gate line is at 0.797 V against its running 0.828 V, so vbg peaks at 1.41 V (13 %) and vref at 1.34 V. The gate line also jumps to 2.19 V, above vdd, at 0.4 µs as the bias starts | Open, listed in signoff/pending | clean-clone `.ci/run` of commit b0d5f52; `signoff sim signoff/sokvar.toml wake --corner fast_hot --samples 0` on commit 64007b1 with the gate line, o1, the buffer's o1 and run written out |
| 40 | Third attempt at the wake rows: a hold of vref at vss while the assist runs (W=1 L=0.5 NMOS on the EA's run node) and an assist of three bias units in place of four gave wake_fall_pct 2.21 / 3.04 / 3.27 % and ramp_overshoot_pct 18.3 / 18.4 / 11.2 % at slow_cold / typical / fast_hot, but the wake at slow_cold rose from 6.47 to 8.88 µs and the 30-sample wake reached 10.9 µs (2 of 30 samples over 10 µs) | Three assist units slew Cc a quarter slower | Not taken into the design, because wake_mismatch is missed with it. The hold alone with four units gave 2.26 % fall at slow_cold but 7.4 % overshoot and 9.0 % fall at fast_hot | `signoff sim signoff/sokvar.toml wake macro --corner typical,slow_cold,fast_hot --samples 0` and `wake --corner slow_cold --samples 30` on scratch branches of commit 8482697 |
| 41 | Gate-line current limit during the assist (a copy against 1.5 or 2 bias units lifting the gate line) | It fought XN2, which sinks tens of µA with o1 high; the 1.5-unit version oscillated after the wake (typical did not settle, vref 1.08 V), the 2-unit version cut the ramp overshoot only to 18.7 % | Dropped | scratch wake and macro runs, typical |
| 42 | Row 39 traced further: the assist ended late because its detector was slow | The 30 nA copy had to charge nc (XNsd and XNss, W=2 L=4, about 0.1 pF) by 0.4 V, about 1 µs, and the run node swung 2 V on tens of nA through the gates of XNks and XNby, so the gate line ran 31 mV past its level | XNsd and XNss W=0.5 L=1, XNks W=0.42, threshold 120 nA (XPsr W=2.4), XNby W=5 so that o1 stays on cc while the assist runs: vref overshoot at fast_hot 8.1 to 0.0 %, vbg peak 13 to 2.6 % | scratch copies of the wake bench's run deck with the extracted core, three corners; `signoff sim signoff/sokvar.toml wake` at each corner |
| 43 | wake_fall_pct 4.8 % at typical with the assist repaired | vref saw +12 to +45 mV as the bias started (charge from the output sinks) and -22 mV when the buffer's o1 first fell through XCC while nothing drove vref | XMH holds vref at vss after release until XMR, a replica of one output device, passes the 1 µA of XNR; XPl0 and XPl1 latch it once a wake. wake_fall_pct 0.46 / 0.30 / 0.47 % at typical / slow_cold / fast_hot | same scratch decks; `signoff sim signoff/sokvar.toml wake` at each corner |
| 44 | Holds released by the kick, or by the kick through an RC of 85 to 170 ns, left the -17 to -22 mV dip, and an RC hung on det raised vbg's overshoot at fast_hot to 6.9 % | o1's first fall through XCC lasts about 0.4 µs after vbg passes the pair's threshold, and det is a weak node whose delay kept the kick on | Release taken from the replica of the output device, so vref is driven when the hold lets go | scratch wake decks, three corners |
| 45 | The wake at slow_cold rose from 6.47 to 7.34 µs, and over 30 samples from 8.37 to 9.18 µs (limit 10) | The buffer now slews vref from vss after the core has started, 1.7 µs at slow_cold (tail 4 units into XCC) | Taken, since the overshoot and fall rows are met. The assist (3 µs) and the buffer's slew limit the wake at slow_cold | `signoff sim signoff/sokvar.toml wake --corner slow_cold --samples 30` |
| 46 | A least-squares fit of one pole and one zero to the macro's ripple from 10 Hz to 10 kHz put the pole in the right half plane (-22 kHz at typical) | Above 1 kHz the ripple rises faster than one zero allows (111 deg of phase at 10 kHz), and no stable pole matches that | The model's gain comes from the lowest frequency, its pole from where it meets the curve's highest value, its zero through the 1 kHz point | scratch psrr deck and fit script, typical |
| 47 | A 1 mV gate-line sweep of the core alone at 34 temperatures took 68 s for half the gate range | 901 points at each temperature | 10 mV steps from vdd to 0 V with interpolation, within 0.02 mV of the 1 mV sweep (12 s) | scratch core decks, typical |
| 48 | The buffer fault meant for model_vref also fails tc_typical (20.4 ppm/C) | An input-pair width error gives an offset that grows with temperature (4.7 mV at -40 C to 7.3 mV at 125 C), so vref tilts | None. The fault names model_vref, and its header states the tc_typical figure | `signoff sim signoff/sokvar.toml tc --corner typical` on a patched scratch copy |
| 49 | The platform's power grid stopped with PDN-0185 on a 30 x 30 µm die | The stock grid puts its first met4 and met5 straps 13.6 µm into the core and the other net's 13.6 µm further, so a core of 25.3 µm has no room for the second strap | Die 34.5 x 34.5 µm, core 29.9 µm square, both nets strapped on met4 and met5 | the flow on a scratch copy of flow/config.mk with DIE_AREA 0 0 30 30 |
| 50 | Power-down current 74.1 nA at fast_hot with the flow's first netlist, against 52.9 nA with the hand-written one | repair_design fixed the capacitance and slew of the tgb drivers (about 0.11 pF, where a nand4bb_1 allows 0.06 pF at ss, -40 C, 1.6 V) with clkbuf_16 on three tgb nets rather than by upsizing the drivers | buf_6 to buf_16, clkbuf_8 and clkbuf_16 left out of the flow: buf_4 on three tgb nets and buf_2 on tg0, 61.4 nA | `signoff sim signoff/sokvar.toml idd --corner fast_hot` with each netlist written back |
| 51 | The resizer still buffered rather than upsized with GPL_TIMING_DRIVEN=0, EARLY_SIZING_CAP_RATIO 10 and 20, ABC_AREA=1, or every buffer left out (it then used clkdlybuf4s18_2 and clkinv) | The resizer repairs a load violation by buffering before it upsizes the driver | Not taken. ABC_AREA with small buffers gave 21 cells and 57.1 nA; default synthesis kept, 14 cells and 61.4 nA | scratch flow runs of flow/config.mk copies; `idd --corner fast_hot` |
| 52 | The testbench did not compile in Debian's Icarus 12 (return from a task, unpacked array literal) | .ci/run installs Debian's iverilog where none is on PATH | if/else and a level function in their place; passes in Icarus 12 and 13 | rtl/run_bench.py with /usr/bin first on PATH |
| 53 | The slack script crashed OpenROAD (CheckFanouts) | sta::max_fanout_violation_count with no fanout limit set | Slew, capacitance and fanout counts are read from the flow's own finish metrics; the crash had made the bench exit non-zero with no figure | `python3 flow/run_flow.py` |
| 54 | The tester's sweep bench stopped with `RHS "temp-sweep" invalid` | ngspice reads the DC temperature scale's name as an expression (temp minus sweep) | The grid is built from the point index (-40 + 5 k) and checked for 34 points | `signoff sim tester/sokvar_tester.toml sweep --corner typical`, first version |
| 55 | Sweep figures came out with 6 significant digits (10 µV on vref) | `echo $&` formats with 6 digits | Figures printed with `print`, which follows numdgt=10 | same bench, typical |
| 56 | The readings bench printed nothing for sample 15 at 125 C (vbg 1.2607 V), so a running die got no estimate | Its figures were gated on the VREF window of the operating-point benches | Gated on the mismatch bench's start-up test (vbg at least 0.9 V, core current 1.5 to 4.5 µA) | `make tester-check`, sample 15 |
| 57 | The tester check cannot compare samples 10, 15 and 19 | The tc bench prints no box TC where VREF leaves 1.14 to 1.26 V at some temperature | Open, listed as misses. Against the sweep bench's whole curve the estimates are within -1.13 to +0.23 ppm/C | `make tester-check` on commit 56f3a3c |
| 58 | wake_mismatch gave no wake time for samples 19 and 30 at slow_cold in the clean-clone CI run of commit 7891600 (the other 28: 6.37 to 8.29 µs) | Both dies settle above 1.26 V (1.2608 and 1.2617 V), and the wake bench prints no figure outside the VREF window. The routed control netlist and the buffer's hold added devices, which changed the order of the mismatch draws: sample 30 moved from 1.2480 to 1.2617 V, and sample 19 had settled only 0.06 mV inside the window before. With a sigma of about 7 mV and a nominal of 1.2457 V at slow_cold, about 1 % of dies settle above 1.26 V | Open, listed in signoff/pending. Read with a scratch script, the two waveforms settle within 0.5 % in 7.2 and 7.3 µs. Lowering VREF by the 3 to 4 mV needed costs about 2 ppm/C of tc_typical along the Ncorr sweep (section 1), which 12.99 ppm/C cannot afford | `bash .ci/run` on a clean clone of commit 7891600; `signoff sim signoff/sokvar.toml wake --corner slow_cold --samples 30` on commit 1ebf468 for the earlier dies |
| 59 | Attempt at row 58: the EA's input pair doubled (W=400 L=5) to cut its offset, which dominates VREF's spread | The pair's offset scales with the root of its area, and the fixed seeds keep each device's draw | All 30 dies then woke (samples 19 and 30 at 1.2595 V, 7.68 µs worst) and vref_sigma fell to 6.59 mV, but the pair's capacitance cut pm_core to 45.2 deg at fast_hot and the wake overshot 15.3 % at fast_hot and 2.0 % at typical. Not taken | `signoff sim signoff/sokvar.toml` wake (slow_cold, 30 samples, and each corner), stab_core (each corner), mismatch (typical, 30 samples) on a scratch clone |
| 60 | The first noise bench printed no figure: `meas` refused the noise analysis, and `&r_chk` was not found after the first noise run | ngspice's meas works on tran, dc, sp and ac plots only, and each noise run makes a new current plot, which hides vectors of the op plot | Densities from single-frequency noise runs and band noise from the integral that ngspice itself writes for each band; values kept in control variables between runs | `signoff sim signoff/sokvar.toml noise --corner typical`, first versions |
| 61 | Second attempt at row 58: the EA pair at W=200 L=10 and its mirror at W=40 L=16 (XN2 at L=16 to keep its 1.5 ratio), Cc and Cx at W=48 (4.6 pF) to restore the phase margin | Scaling each group's area while the fixed seeds keep each device's draw splits VREF's 7.26 mV sigma at slow_cold into the pair (4.85 mV), the mirror (4.43 mV) and the rest (3.1 mV). The pair's gate capacitance sits on va and vb, whose source resistance is 8.6 and 19 kohm at the running current and far more while the core starts | Sigma 5.59 mV and every die below 1.26 V (highest 1.2590 V), pm_core 52.9 deg at fast_hot, but the wake overshot 30 % and fell 35 % at fast_hot and took 9.4 µs at slow_cold. Not taken | `signoff sim signoff/sokvar.toml` mismatch (slow_cold, 30 samples), stab_core and wake (each corner) on scratch clones |
| 62 | Third attempt at row 58: the pair at W=200 L=10 alone, Cc and Cx at W=44 (3.9 pF) | As row 61. The detector's copy XPsc (W=5 L=14) also gives its channel charge to nc as the gate line slews, so nc falls to -0.38 V and the assist ends late, and the gate line then runs 84 mV past its level at fast_hot | Sigma 6.40 mV, highest die 1.2599 V, pm_core 54.5 deg and 6.17 µs at slow_cold, but 16.9 % overshoot at fast_hot. A copy of W=1 L=2.8 cut it to 6.0 to 6.7 %, and with the clamp of row 65 it was 6.8 % (3.2 % with XNrp at W=20 and an 11.7 % ramp overshoot): a ring after the assist, with the pair's capacitance on va and vb at low core current, remains. Not taken, so wake_mismatch stays pending after three attempts | scratch clones, `signoff sim signoff/sokvar.toml` wake (each corner), stab_core (fast_hot), mismatch (slow_cold, 30 samples) |
| 63 | ramp_overshoot_pct, a current limit of eight bias units in series with XN2's source | The ramp overshoot is windup: while vdd is too low for the core, the assist and the EA drive o1 to 0.65 V (0.07 V above its running level at slow_cold), XN2 pulls the gate line 64 mV past its level, and the core overshoots when vdd arrives | Ramp overshoot 0.72 / 0.003 / 0.64 % at typical / slow_cold / fast_hot, but the wake fell 2.26 % at typical: the limit slows the gate line while the assist still charges Cc at 4 µA, so o1 ends 54 mV above its level and the detector re-enters after the assist. Six, ten and twelve units gave falls of 1.07, 3.7 and 4.55 %; three or two assist units, or another detector threshold, gave up to 30 % at typical. Not taken | scratch clones, `signoff sim signoff/sokvar.toml` macro and wake at each corner |
| 64 | The assist's end latched (run preset high in pd, an inverter and an NMOS hold it low once it falls) | The channel charge on nc at release trips the latch before pbias is up, so the assist never runs | Wake 15.7 / 24.1 / 7.4 µs. Dropped | scratch clones, `signoff sim signoff/sokvar.toml` wake at each corner |
| 65 | ramp_overshoot_pct, the assist's compliance clamped: the four bias units feed cc through XNks from rp, the gate of XNrp, a copy of XN2 at a sixth of its width that carries them, so o1 stops where XN2 sinks about 24 µA | Windup, as row 63, but bounded at the source of the assist rather than in XN2, so the gate line still slews at full rate | Taken. Ramp overshoot 3.8 / 11.6 / 5.2 % fell to 1.7 / 0.003 / 2.0 %, the wake at ff, 125 C and 1.62 V from 4.1 / 5.4 % (overshoot / fall) to 1.7 / 2.8 %, and the wake rows stay met (overshoot at most 0.08 %, fall at most 0.47 %). The wake at slow_cold rose from 7.34 to 8.52 µs, because at ss and -40 C o1 ends only about 40 mV above its running level, and over 28 dies from 8.29 to 9.57 µs. XNrp at W=5 and 7 gave 7.99 and 8.24 µs at slow_cold but ramp overshoots of 4.0 and 3.5 % at fast_hot; W=15 to 30 was slower (8.96 to 10.08 µs). XNks at W=0.42 dropped 50 mV at slow_cold (10.04 µs). The remaining ramp overshoot at fast_hot and typical follows the macro bench's pd pulse released at vdd = 1.49 V, below the supply range, while vdd still ramps at 0.1 V/µs | scratch clones (RS5 to RS30) with `signoff sim signoff/sokvar.toml` macro and wake at each corner, wake at fast_hot with `--at vdd=1.62`, and wake at slow_cold over 30 samples; the clean-clone CI run of commit 9e99d3c |
| 66 | Cc and Cx at W=44 with the clamp of row 65 | More phase margin (pm_core 60.2 deg at fast_hot against 51.4) leaves more of Cc to charge on every wake | Wake overshoot 0.8 to 1.4 % at fast_hot, 2.6 to 3.6 % at 1.62 V, and 9.4 to 10.0 µs at slow_cold. Not taken | scratch clones, `signoff sim signoff/sokvar.toml` wake, macro and stab_core at each corner |
| 67 | The tmux bench's vref code read 0.026 mV (0.009 mV before row 65), and tc_typical rose from 12.99 to 13.13 ppm/C | With the assist off, rp decays from 0.09 to 0.013 V over about 100 µs at 125 C, and the off-state current of XNks onto cc follows it, so vref settles about 20 µV lower at 125 C than with the old switch (from kx, which sits at vdd once the assist stops, W=0.42). The tmux bench reads the pad against vref's mean over 40 to 50 µs | Accepted, since the clamp's gain on the wake and ramp rows outweighs 0.14 ppm/C. The shift grows with the switch: tc_typical 13.06 ppm/C with XNks at W=1 (slow_cold wake 8.86 µs), 13.22 at W=4 L=1 and 13.46 at W=8 L=2. Placing the clamp at kx instead (kx through a W=2 switch into XNrp, XNks from kx) gave 13.04 ppm/C but a 13.7 % ramp overshoot at slow_cold | `signoff sim signoff/sokvar.toml tmux --corner typical` on commit 9e99d3c with vref and rp written out; tc, tmux, wake and macro on scratch clones of that commit |
| 68 | ramp_overshoot_pct still 1.7 % at typical and 2.5 % at fast_hot with the clamp of row 65 | The supply path to vref rises from about 1 kHz: the model bench fits a gain of 0.99e-3 / 1.50e-3 / 1.55e-3 with its zero at 1141 / 1150 / 2204 Hz (typical / slow_cold / fast_hot). A supply ramp of dV/dt then offsets vref by about gain / (2 pi f_zero) x dV/dt, 12.5 mV (1.0 %) at typical and 11 mV (0.9 %) at fast_hot for the bench's 20 µs ramp, before the wake released during the ramp adds its own settling. At typical vbg reads 1.29 V at 19 µs while vdd still rises at 0.09 V/µs and falls to 1.18 V within 1 µs of the ramp's end | Not repaired. A 1 % ramp row at this ramp rate needs the supply path's zero moved up by a factor of 2 to 3 or a filtered core supply, which the core's headroom at 1.62 V does not allow. A converter that cannot hold pd high until its supply is up sees the figures of section 6 of the datasheet | `signoff sim signoff/sokvar.toml macro --corner typical` on commit 9e99d3c with vbg, the gate line and vdd written out; model parameters from the clean-clone CI run of that commit |
| 69 | The assist's threshold lowered from 120 nA (XPsr W=2.4) to 60, 40 and 30 nA (W=1.2, 0.8, 0.6) with the clamp of row 65 | An earlier end leaves o1 lower when the loop takes over, which helps at low supply but leaves more of the gate line's travel to the loop | The wake at ff, 125 C and 1.62 V overshot 1.06 / 0.88 / 0.81 % and fell 1.93 / 1.69 / 1.58 %, and the ramp overshoot at fast_hot fell to 1.43 / 1.42 / 0.91 %, but wake_fall_pct at fast_hot rose from 0.47 to 0.74 / 0.85 / 0.91 % and the wake at slow_cold from 8.52 to 8.62 / 8.68 / 8.74 µs. Not taken: no row or crossing is met by it, and the locked corners lose margin | scratch clones of commit c3b9c70, `signoff sim signoff/sokvar.toml` wake and macro at each corner, wake at fast_hot with `--at vdd=1.62` |
| 70 | Over 30 dies at fast_hot vbg overshot up to 12.05 % and vref up to 4.94 %, with a fall up to 7.46 % (sample 2); the five worst dies end the assist with the gate line 18 mV below to 3 mV above its final level, where dies that end it 49 to 58 mV above overshoot 1.0 to 1.6 % | XPsc (W=5 L=14) sits on the gate line, and the kit's models give 40 % of its channel charge to its drain, about 160 nA out of nc at 1 V/µs, more than the 120 nA threshold; the W=0.5 L=1 pair XNsd and XNss adds about 30 % of ratio spread. The end point therefore follows the gate line's slew rate, which follows whether the EA's 2 µA adds to or takes from the assist, that is its offset | Open, rows 71 to 77 | `signoff sim signoff/sokvar.toml wake --corner fast_hot --samples 30 -j 2` on commit 4aec66b, waveforms of the worst five dies |
| 71 | First attempt at the wake over mismatch: a short copy XPsc W=1 L=2.8 (the W/L of P0 over 3) against a 125 nA sink mirrored from one bias unit (W=4 L=4 diode, W=1 L=8 mirror), an inverter to run, nc armed in pd | The copy's channel charge falls under 10 nA, so the assist ends at its threshold on every die, but here too early: the gate line is at 0.97 V when run falls, and the EA then pulls o1 from 0.51 to 0.32 V | Nominal die at fast_hot 2.25 % overshoot, 3.82 % fall. Not taken | `signoff sim signoff/sokvar.toml wake --corner fast_hot --samples 0` on a scratch copy |
| 72 | Second attempt: the same detector at 250, 375 and 500 nA | The spread between dies falls by three times (375 nA over 28 dies at fast_hot: vbg overshoot at most 1.82 %, vref overshoot 1.66 %, fall 2.19 %), but after every handover the EA first pulls o1 down about 0.11 V and the loop then overshoots: vb - va sits near +87 mV during the whole assist while va and vb still charge with both PNPs off, so the EA is told to cut the current until the core is near its level | Nominal die at fast_hot 1.67 / 0.98 / 2.13 % overshoot and 2.09 / 1.39 / 3.31 % fall at 250 / 375 / 500 nA, so wake_fall_pct would fail. Not taken | scratch copies, wake at fast_hot and slow_cold with `--samples 0`, at fast_hot with `--samples 30 -j 2`; va, vb, d1, cc and nc written out at fast_hot |
| 73 | Third attempt: Rz's bypass XNby released over 1 to 2 µs through an RC after run falls, with the 250 nA detector | The fall of o1 after the handover is the EA's own current, driven by the false vb - va of row 72, not the drop across Rz | 4.67 % overshoot and 5.56 % fall on the nominal die at fast_hot. Dropped | scratch copy, wake at fast_hot and slow_cold with `--samples 0` |
| 74 | Fourth attempt: a separate slew sink on the gate line (W=60 L=8 mirrored from rp, turned off by the detector) with o1 clamped near its running level by a replica diode of four units (4 x W=40 L=8) | The beta multiplier's start drove the four units and the sink far beyond their running current, and the gate line fell from 1.98 to 0.91 V within 0.2 µs of release; the detector then re-armed at slow_cold and the assist ran twice | 11.1 % overshoot and 13.7 % fall at fast_hot, 10.6 % fall at slow_cold on the nominal die. Dropped | scratch copy, wake at fast_hot and slow_cold with `--samples 0`, waveforms |
| 75 | Fifth attempt: the buffer's non-inverting input held at vss (a transmission gate from vbg, a pull-down on the input) until a current-starved delay after the start-up detector det rises, then the existing output hold | The delay is a bias current into a 0.29 pF capacitor, so it is longest where the core settles fastest: 3 µs at slow_cold, where the wake took 10.6 µs, and 0.9 µs at fast_hot, where the core had not yet settled, so vref followed a 1.8 % ring of vbg | Nominal die: 10.59 / 6.45 / 4.94 µs, overshoot 0.0001 / 0.001 / 0.65 %, fall 0.36 / 0.72 / 1.57 % at slow_cold / typical / fast_hot. Not taken; a hold released on the core's regulation needs a detector of it, not a timer | scratch copies, wake at each corner with `--samples 0`, det, the delay node and the buffer's input written out |
| 76 | The fall of up to 2.03 % at typical over mismatch (sample 5); with XMH at W=16 in place of 4, sample 5 fell 0.75 % but sample 18 1.91 % (0.46 % before) | vref is pulled to about -22 mV at the start: the buffer's ready latch sets while its o1 is still falling fast (1.54 V against a running 1.14 V on sample 18), and the rest of that fall pulls vref below vss through XCC once XMH has let go, so a stronger XMH cannot hold it | Open. The ready latch must not set on o1's slew | `signoff sim signoff/sokvar.toml wake --corner typical --samples 30` on commit 4aec66b and on a copy with XMH at W=16, the hold, rd and tail nodes written out |
| 77 | Offset cut, first step: the EA pair at W=400 L=10 alone gave pm_core 33.3 deg at fast_hot (UGF 298 to 303 kHz) | The pair's gate capacitance, 10.4 pF on each input at the operating point, puts a pole across va and vb near 1 MHz | Cc and Cx at 4.8 pF with Rz at L=600 gave 50.4 deg | `signoff sim signoff/sokvar.toml stab_core --corner fast_hot --samples 0` on scratch copies, Cc from W=40 to 60 and Rz from L=400 to 900 |
| 78 | Mirror degenerated (W=80 L=4 over L=230 resistors) with XN2 W=120 L=4 undegenerated: vbg 18 mV high at fast_hot | o1 sits one resistor drop below d1, and the pair's output conductance turns that into about 1.7 mV of systematic offset | XN2 sized so that o1 sits within 8 mV of d1 at every corner | `stab_core --corner fast_hot` operating-point print on a scratch copy |
| 79 | XN2 degenerated at the mirror's ratio (L=153): loop gain from 38.4 to 27.8 dB, UGF 161 kHz, pm_core 38.9 deg at fast_hot (45.2 deg at best over a Cc and Rz grid) | gm of the second stage divided by the degeneration | Not taken | `stab_core --corner fast_hot`, Cc from W=24 to 40 and Rz from L=400 to 900 |
| 80 | XN2 at W=30 L=8, to keep the assist's replica XNrp a copy of it: pm_core 44.9 deg at fast_hot, o1 18 mV below d1, vbg 2.4 mV high | Lower gm of the second stage and a worse VGS match with the mirror | Not taken | scratch operating-point deck at three corners; `stab_core --corner fast_hot` |
| 81 | Mirror degenerated by 0.1 V (L=300 resistors): offset sigma 0.218 mV and VREF sigma 4.49 mV, but psrr 47.3 dB at ff, 1.98 V, 125 C | d1's impedance (about 150 kohm) turns the tail's supply ripple into a d1 swing that o1 does not follow, and the pair's output conductance refers it to the input (0.40 against 0.15 mV/V) | Half the drop (L=150, 50 mV) gave 54.9 dB | `psrr --corner fast_hot --at vdd=1.98 --at temp=125` and `mismatch --corner typical --samples 30` on scratch copies |
| 82 | The low-offset EA: pair W=480 L=12 nf=24, mirror W=160 L=4 over 50 mV of res_high_po (W=1 L=150), XN2 W=60 L=4, Cc and Cx 4.8 pF, Rz 195 kohm. ea_offset_mv sigma 0.239 mV and vref_mv sigma 4.64 mV at typical, 0.246 and 4.16 mV at slow_cold (every die 1238 to 1258.5 mV), pm_core 69.4 / 80.4 / 51.6 deg, psrr_1khz_ends 52.1 dB worst, tc 12.76 ppm/C at typical, idd 29.5 uA. The pair's share fell from 0.415 to 0.173 mV, as its area predicts, the mirror's to 0.113 mV and its resistors add 0.060 mV | The wake fails with it on the nominal die: overshoot 25.6 / 15.7 / 41.9 % and fall 25.6 / 15.7 / 44.8 % at typical / slow_cold / fast_hot, 12.1 us at slow_cold. About 15 pF of gate capacitance on each of va and vb and the larger Cc leave the assist's end later still (vbg 1.86 V at fast_hot) | Not taken, since the wake rows met today would fail; the offset and spread rows stay open until a start-up serves this EA (rows 83 to 88) | `signoff sim signoff/sokvar.toml` mismatch (typical and slow_cold, 30 samples), stab_core, psrr with `--at vdd=1.62,1.98 --at temp=-40,125`, tc, idd and wake (each corner, and 30 samples at slow_cold and fast_hot) on a scratch clone with the EA of row 82 |
| 83 | Start-up for the EA of row 82: XNrp W=10 L=4, a true sixth of the new XN2, so the clamp lets XN2 sink about 24 uA instead of 48 uA | The core passes from a quarter to its full current over about 0.15 V of gate line, which the assist crosses in 0.15 to 0.3 us at 0.5 to 1 V/us, about the detector's lag | 40.4 % overshoot and 44.6 % fall at fast_hot. Not taken | `signoff sim signoff/sokvar.toml wake --corner fast_hot --samples 0` on a scratch copy of the EA of row 82 |
| 84 | va shorted to vb while the assist runs (NMOS W=4 L=0.5 on run, W=1 L=0.5 on pd), alone and with row 83 | The false vb - va of row 72 is gone, but the overshoot comes from the handover: ending a full-rate slew leaves XN2 carrying the gate line's charging current on top of P0's, and shedding it moves the gate line by 0.1 to 0.2 V, more than the core's whole turn-on window | 43.8 % and 42.6 % overshoot at fast_hot. Not taken alone; vb - va reads 0 during the assist, so a later start-up may keep it | same, fast_hot |
| 85 | Assist current tapered by nine mirrors of the core-current copy, threshold raised to 80 %, with the short of row 84 | With o1 clamped at rp, o1 moves only tens of mV as the clamp's current falls, so the taper acts only inside the narrow window | 42.1 % overshoot at fast_hot, 20.8 % and 12.8 us at slow_cold. Not taken | same, fast_hot and slow_cold |
| 86 | A MIM capacitor from run to o1 (0.13 and 0.2 pF) to pull o1 down by about 0.1 V as run falls | The capacitor loads run, a node of a few hundred nA, so run's fall stretches to 0.35 us, and o1 returns to cc through Rz | 43.1 and 42.7 % overshoot at fast_hot. Dropped | same, fast_hot and slow_cold |
| 87 | A start loop in place of the clamp: a PMOS pair compares the gate line with glr, a replica of P0 fed 0.5 uA from nbias, on four bias units, and drives cc through an NMOS mirror, so the gate line decelerates as it nears its level. First cut with a standard-threshold pair W=1 L=8 | The pair starved its tail (its source would need about 2.1 V), and the tail's NMOS pass from pbias does not conduct at ss, -40 C | fast_hot 20.3 us, 5.96 % overshoot, 9.35 % fall; slow_cold did not start. Redrawn as row 88 | same, fast_hot and slow_cold |
| 88 | The start loop with an lvt pair W=4 L=2 and a transmission gate for its tail (glr 0.349 V against a running gate line of 0.32 V at slow_cold) | It oscillates with a period of about 1 us during the slew (glr, va, vb and run swing together), and its slew is too slow for the wake row | fast_hot 19.5 us, 12.0 % overshoot; slow_cold 20.5 us, 2.58 %. Open: the only structure that cut the overshoot of the EA of row 82 (42 to 6 % in its first cut); it needs a steady tail of its own, a transconductance matched to the Cc loop with about 0.8 V/us of slew, and a fade of its tail after run falls | same, fast_hot and slow_cold |
| 89 | Ncorr W=34 L=20 on the vbg tap (19/56, R2 46 1/6): wake 11.4 us at fast_hot and 9.95 us at slow_cold on the schematic | 680 um2 of gate on the tap's 1.3 Mohm: vtap was still 0.27 V against 0.40 V 5 us after release, so Icorr and vbg settled late | The same W/L at W=8.5 L=5 (42 um2): 3.67 us at fast_hot and 9.51 us at slow_cold, vtap within 1 us | `signoff sim signoff/sokvar.toml wake --corner fast_hot` and slow_cold, `--samples 0`, on scratch copies with vtap written out |
| 90 | psrr 48.9 dB at fast_hot, 125 C, 1.62 V with Rd1 and Rd2 at R2 - 3 units (41.5 at -6, 41.9 at -5 2/3, 45.0 at -4, 51.6 at -1) | The divider pulls vbg below the level that the old offset of a third of a unit assumed, which moves the output-conductance balance of P1 to P3 | Rd at R2 - 1 2/3: 55.7 dB at worst over the 12 ends (-2: 55.6, -2 1/3: 53.8) | `signoff sim signoff/sokvar.toml psrr --corner typical,slow_cold,fast_hot --at vdd=1.62,1.98 --at temp=-40,125` on scratch copies (tap 19, W=8.5 L=5, R2 46 5/12) |
| 91 | The tc bench at fast_hot printed no figure on the extracted core without the source unit (tap 19, R2 46 5/12) | Newton failed within ngspice's 50 iterations a sweep point (itl2) at -35 or -30 C, and the sweep fell into wrong states (vbg -0.09 V, and one point at 1.93 V with the gate line at 0.016 V). It passed or failed with Ncorr's drain area, and passed on the schematic core (11.51 ppm/C) and with itl2=200 (11.74 ppm/C) | One divider unit in Ncorr's source (4 of 4 perturbed variants converged, 10.14 ppm/C at fast_hot on the final core), and itl2=200 in the temperature sweeps of the tc, sweep and model benches for margin | `signoff sim signoff/sokvar.toml tc --corner fast_hot`; plain ngspice reruns of its deck |
| 92 | Two divider units in Ncorr's source: best 11.2 ppm/C | Source degeneration flattens Ncorr's exponential, so the hot end is corrected less | One unit and tap 21/56: 5.60 ppm/C on the schematic, 5.56 on the extracted core | run F of section 1.1 |
| 93 | Layout: R2 at 46 1/3 and 45 5/6 units would not extract (vss shorted to vbe), and R2 45 2/3 with Rd 44 shorted vbe to ve2 | The divider sat at a fixed x while the PNP array follows the row's centre; the second short was not traced | The divider is placed a fixed 3.25 um from the array, after which 45 5/6 extracted. Open for 45 2/3, which the design does not use | `make layout` then `signoff sim signoff/sokvar.toml tc --corner typical` |
| 94 | wake_mismatch at slow_cold with the hot-side core: all 30 dies wake inside the VREF window now, but two take 10.46 and 10.20 us, and the nominal die 9.19 us against 8.52 us before | Not traced. Ncorr is nearly off at -40 C, so the tap's lag is not the cause; the divider's load on vbg during the start is suspected | Open, listed in signoff/pending | `signoff sim signoff/sokvar.toml wake --corner slow_cold --samples 30 -j 2` on commit 41a35d4 |
| 95 | With the hot-side core the wake at ss, -40 C and 1.98 V overshot 30.5 % and fell 32.0 % (vbg 1.70 V), where the core with Ncorr on va gave 0.10 and 0.44 %; the crossing ss_rc_low_1v98 overshot 40.8 % | At the assist's end vb stood 166 mV above va, so the EA pulled o1 from 0.61 to 0.41 V, XN2 turned off and the core current fell below the assist's threshold again. The assist's run node is not latched, so the assist fired a second time 2 us later. Ncorr on va had drawn from ve2 at the cold end during the start and kept vb lower | XNsx pulls run low once the start-up detector det has latched, so the assist ends for good at half the core current at the latest: 0.12 % overshoot, 0.46 % fall and 9.69 us at ss, -40 C, 1.98 V, the locked corners unchanged | `signoff sim signoff/sokvar.toml wake --corner slow_cold --at vdd=1.98 --samples 0` on commit bff413f and on a scratch copy with XNsx, the assist's nodes written out; `BENCHES="wake macro" make crossings` |
| 96 | `tools/ncorr_sweep.sh` printed no figure at any point | Its copies carried the core's layout key in signoff/sokvar.toml but no build/layout GDS | The copies drop the layout key and simulate the schematic core, as section 1 states | `JOBS=2 tools/ncorr_sweep.sh --points "20:20:tap:56:20"` before commit 4dca653 |
| 97 | `make mismatch-300` stopped after the 300 VREF runs and printed no summary and no die TC | signoff sim exits non-zero when a row of its bench is missed (now vref_sigma_mismatch and ea_offset_sigma), and the script runs under set -e with pipefail | The script reports the exit and goes on to its summaries, which read every sample folder and list the samples without a figure | `JOBS=4 make mismatch-300` on commit 35ec9c7 |
| 98 | The tester's generated-data test failed: r(T) 2.011 at -40 C, below the ln 8 it assumed as a lower bound | The divider of vbg takes about 7 % of Q3's current, which lowers vbe - ve2 below VT ln 8 where Ncorr draws little | The bound is ln 8 within 10 % either way, and r must rise from -40 to 125 C as Ncorr's share grows | `python3 -m unittest tests/test_tester.py` on commit bff413f |
| 99 | Slope trim with 7 bits (128 taps, 254 PMOS switches): the wake bench ran 2.9 times as long as before (53 s against 18 s at typical, schematic core) | ngspice's load and LU factor times both grew with the tree, since each kit MOS brings internal body nodes (rbodymod=1) and drain and source series nodes; nrd=nrs=0 on the switches still left 42 s | 5 bits (32 taps, 62 switches), with the step and range rescaled from the hot-side core's bow (section 4): 1.47 times on the schematic core, 1.39 to 1.46 times on the extracted core | `signoff sim signoff/sokvar.toml wake --corner typical --schematic --samples 0` on scratch copies of the first cuts, against commit b17f6a2 |
| 100 | Divider of Ncorr's gate on vbg with the trim string: it takes about 0.21 uA at vbg, so the string above vbg would carry 7 % more current than below and its steps would be 7 % larger, a bend at code 0 | Current drawn from a node inside the string | The divider hangs from r2_top with one more unit (57, tap 21 above vss), so every trim unit carries the same current; the step is 0.851 mV a code on either side of vbg on the extracted core | analysis of the first cut; psrr bench's operating point at codes -16, 0 and 15, extracted core, commit 137efaa |
| 101 | Code 0 of the first trim cut: tc_typical 8.36 ppm/C | The 11 fine units beside each span unit lower it to 11/12 of a unit, so R2 below vbg was 45 7/12 units | The R2 string from r2_2 is 43 11/12 units (a half, a quarter and a sixth in parallel groups), which puts 45 3/4 below vbg: 4.78 ppm/C on the schematic, 4.75 on the extracted core | `signoff sim signoff/sokvar.toml tc --corner typical --schematic --samples 0` on commit 471647f; run G of section 1.1 |
| 102 | `make layout`: a riser of the Rd1 lane crossed another lane | R2's jump lane now runs the whole row and was the lowest met3 lane, so Rd1's risers had to drop to met2 through Rd2's lane | Rd1's lane placed below R2's | `make layout` before commit 4e0e069 |
| 103 | Wake bench 1.69 times as long as before with the flow's first netlist of the trim control (30.72 against 18.15 s at slow_cold, schematic) | The default mapping gave each trim output its own nand2b, nor2b or and2b and a buf_4 on tr0: 242 devices against 186 with hand-placed cells | `ABC_AREA = 1` and the delay cells in `DONT_USE_CELLS`: a nand2 on pd_b and an inverter a bit, 162 devices, 1.54 times on the schematic | `signoff sim signoff/sokvar.toml wake --corner slow_cold --samples 0 --schematic`, run side by side with the same on commit b17f6a2 |
| 104 | `ABC_AREA = 1` alone | The placer's repair used five dlygate4sd1_1 and one clkdlybuf4s18_2 as buffers (202 devices) | dlygate and clkdlybuf cells in `DONT_USE_CELLS` | `python3 flow/run_flow.py --write-spice`, scratch runs |
| 105 | nand2b, nor2b, and2b and or2b in `DONT_USE_CELLS` | The write-back refused an `assign pd_b = ...` in 6_final.v, and with and2 also left out each tr became nor2(pd, inv(trim)) with nand2_4 and nor2_4 on bit 0 (244 devices) | Not taken | same |
| 106 | `GPL_TIMING_DRIVEN = 0` with area mapping | 138 devices but 8 flow violations | Not taken | same |
| 107 | The control's testbench took 26 s | It traced each tap's path through the tree one by one over 66,048 vectors | Bit masks of each level's even taps: 4.4 s | `python3 rtl/run_bench.py` |
| 108 | trim_step printed 1.182 mV and 0.262 LSB at typical, while vsel stepped evenly to 1 uV | `reset` reloads the circuit and drops the options set in the control block, so every code after the first ran at reltol 1e-3 (vref - vsel from -331 to +12 uV) | The options are set again after each reset: 0.858 mV and 0.008 LSB | `signoff sim signoff/sokvar.toml trim_step --corner typical --samples 0 --schematic` on a scratch configuration, with vsel and the taps printed |
| 109 | The first trim_step printed no figure (`RHS "step_vref[step_k]" invalid`) | Each dc opens a new plot, and vectors made with let in the earlier plot, the loop counter among them, are not found | The levels are kept in lists of variables, in mV above 1 V since a variable holds six digits | same |
| 110 | The first trim bench run stopped at `indexing a scalar (vref)` | A dc sweep of one point leaves a scalar | `mean(vref)` | `signoff sim ... trim --corner typical --samples 0 --schematic` |
| 111 | The 30-die trim run printed VREF at 27 C to 10 uV only | `echo $&` prints six digits | `print`, with numdgt 10 | the 30-sample and corner runs of the trim bench on the schematic |
| 112 | The trim bench took 77 s a die on the extracted core with two sweeps of 34 points, which over 30 dies and three corners would add about 40 CPU minutes to CI | In the HSPICE compatibility mode that signoff sets for sky130 (ngbehavior=hsa) each dc temperature point of the macro needs dynamic gmin stepping (22 of 34 points, 34,611 Newton iterations for the tc sweep against 6,030 without the mode), about 1 s a point. The mode cannot be left out, since it also changes the mismatch draws (sample 9 read 14.6 against 6.4 ppm/C) | The code-0 run reads the insertions from a sweep of four points (-40, 15, 70 and 125 C); 44 s a die of CPU with six runs side by side | `signoff sim signoff/sokvar.toml trim --corner typical --samples 30 -j 6` on commit 2815522 and after; `rusage all` on copies of the run decks |
| 113 | wake_mismatch at slow_cold with the trim string: 4 of 30 dies over 10 us on commit 137efaa, 9 of 30 (10.05 to 10.47 us) with the flow's control on commit b0263a6, against 2 of 30 before; the nominal die 9.48 against 9.19 us | The core itself settles later: on sample 29 vbg reaches 99.5 % at 10.34 us and vref follows 0.14 us later, and on the nominal die vbg reaches 90 % 0.27 us later than on commit b17f6a2. The 48 units of the trim string and Rd1 and Rd2 around vbg add their parasitic capacitance where P3's 3 uA must charge it | Open, listed in signoff/pending | `signoff sim signoff/sokvar.toml wake --samples 30 -j 2 --corner slow_cold` on commit 137efaa; `signoff sim signoff/sokvar.toml wake -j 8` on commit b0263a6, wake_wave.txt of samples 23 and 29 and the nominal die |
| 114 | vref's rise on a wake starts later through the switch tree: its 10 % point came 0.48 us later than on commit b17f6a2 on the nominal die at slow_cold | The tree's PMOS switches, gated from vss with their bulk at vdd, pass a tap only once it is well above their threshold, so vsel stays low while vbg rises through its first 0.6 V | Open. A bulk on each switch's tree side or a transmission gate would pass lower levels, at the cost of wells or of twice the devices and simulation time; neither was tried | same runs |
| 115 | The clean-clone CI run of commit fa5ed12 took 20 min 15 s on 8 cores (8 min 48 s before the trim), passing: the spec checks took 798 s and the planted faults 400 s | The faults' runs are mostly idle cores: signoff runs the three corners of the buffer-width fault's model row one after another, and the model bench had grown to about 130 s a corner with its sweeps at the end codes. In the spec checks the wake bench's 93 runs and the trim bench's 33 cost most | The model bench runs its six block decks side by side, each in its own folder: 44 s a corner alone against about 130 s, with the same figures at the three corners and the fault still caught (7.77 mV). The CI time was not measured again; the spec checks still take about 13 minutes | `bash .ci/run` in a clean clone of commit fa5ed12 beside ../shared, empty HOME; `signoff sim signoff/sokvar.toml model` at the three corners, and at typical on a copy with tests/faults/buffer_pair_width.patch |
| 116 | Wake bench with a 20 ns step limit in place of 10 ns, to shorten CI: 22 s against 33 s at slow_cold, but the overshoot at typical read 0.053 % against 0.096 % and t_wake 6.38 against 6.46 us | The overshoot's peak is not resolved at 20 ns | Not taken; the bench keeps 10 ns | `signoff sim signoff/sokvar.toml wake --samples 0` at the three corners on a scratch copy of the merged trim design before commit b8c08c3, with the step changed |
| 117 | The clean-clone CI run of commit af0932f took 16 min 10 s on 8 cores, over the 15-minute aim: the trim bench ran last, 33 dies of 43 to 55 s, and the model bench's code-0 sweep of 34 points set the planted faults' 147 s | Every dc temperature point of the macro falls back to gmin stepping in the kit's HSPICE mode. Newton from the last point did not converge within 200 or 1000 iterations (22 of 35 points either way, 118,450 iterations with 1000), and 20 or 50 would let more points reach the wrong states of row 91. With the control held by ideal levels and the tree, the mux, the buffer, the EA or the start-up replaced in turn by an ideal element, 8 or 9 of 12 points still fell back; the core alone with its gate line driven converged in 274 iterations | The trimmed die and the model bench's macro at code 0 are swept on the 15 C grid. The trim bench takes an interior extreme of its box TC from the vertex of the parabola through the sample and its neighbours, since over the 30 dies of that CI run the samples of the 15 C grid alone read up to 0.03 ppm/C low. A die takes 25.7 s against 45.2 s; the nominal die reads 4.763 against 4.755 ppm/C on the 5 C grid, and the model's err_mv 0.469 mV at typical as before | `signoff sim signoff/sokvar.toml trim --corner typical --samples 0` and `... model ...` before and after; plain ngspice reruns of the trimmed deck with itl2 20, 50, 200 and 1000 and with blocks replaced by ideal ones |
| 118 | With the drawn trim tree's extracted netlist in the macro in place of its schematic, the wake at slow_cold took 9.50 against 9.48 us on the nominal die and 10 of 30 dies went over 10 us against 9 (sample 20 at 10.004 us); the supply-ramp peak rose from 1.61 to 1.68 % at typical and from 0.98 to 1.04 % at fast_hot | The tree is the only circuit that changed between the two runs, and the amplifier's offset and VREF's sigma came out the same, so the dies are the same draws. The extracted tree carries its drawn diffusion and wire capacitance at the taps and vsel; which of these slows the start was not separated | Open: wake_mismatch and ramp_overshoot_pct stay in signoff/pending with the new figures | `signoff sim signoff/sokvar.toml` of every bench on commit c5fa93e (3 cores) against the same on commit b0263a6 |
| 119 | The clean-clone CI run of commit d8bfdde took 20 min 2 s on 8 cores, passing, over the 15-minute aim: the spec checks took 1005 s and the planted faults 164 s | The wake bench's 93 runs cost about 4,500 of the spec checks' 7,800 core-seconds: each steps 100 us at 10 ns, about 10,000 points, and ngspice solved each point with its default Sparse 1.3 solver. The trim dies started only after the last wake run, at 824 s, and ran on a tail | ngspice's KLU solver in the macro's [spice] options: the wake bench at typical ran in 21.9 s against 48 s with t_wake, overshoot and fall equal to six digits, and every bench on 8 cores took 754 s against 1005 s, with every figure within 0.06 % of the Sparse run but six wake excursions: five overshoots of 0.009 to 0.11 % moved by up to 4 % of themselves (fast_hot sample 22, 0.0095 to 0.0091 %), and the fall of typical sample 2 read 0.568 against 0.577 %; the same rows were met and missed, with the same worst figures. The trim rows now come first among the project rows. Rejected: a 100 ns step limit with a 10 ns breakpoint pulse from the release, since ngspice kept about 1,100 points and the wake at slow_cold read 8.88 against 9.50 us | `bash .ci/run` in a clean clone of commit d8bfdde beside ../shared, empty HOME; `signoff sim signoff/sokvar.toml` of every bench -j 8 on a copy with KLU, against the same -j 3 on commit c5fa93e; `signoff sim ... wake --corner typical,slow_cold --samples 0` with the step changes |
| 120 | Read in the wake waveforms of all 93 dies: vbg dips to -0.09 to -0.11 V, 1.5 to 4.5 us after pd falls, while the gate line is still coming down (slow_cold sample 23 the lowest, -0.107 V) | With pd released, vbg, va and vb lose their pull-down and have no conducting path yet: Q1 to Q3 need about 0.5 V. The gate line falls from 1.73 to 0.35 V over about 4 us, and P1 to P3, still off, most likely couple that fall into their drains through their gate-drain capacitance (not separated by a run). vbg rises as soon as the sources conduct. The dip is the same with the tree's schematic (-0.104 V against -0.102 V, nominal die at slow_cold), so it came before this tree | Not changed: at 0.1 V below vss no junction on these nodes conducts measurably (the pull-down's drain diode carries about 10^-8 of its current at 0.6 V), and no row depends on it | `bash .ci/run` on commit 2dfcf96, wake_wave.txt of every die; a plain ngspice copy of the nominal slow_cold wake deck, saving gl, va, vb, vsel and det; `signoff sim ... wake --corner slow_cold --samples 0` with and without the tree's layout |
| 121 | With pd held low from the start of a supply ramp of 2, 3 or 5 us (every pin driven low by kit buffers on vdd), vref was 0.360 to 0.361 V 60 us after the supply was up at ff, -40 C on three of six runs (1.62 V after 2 and 3 us, 1.98 V after 3 us), and at typical it entered its window only 16.9 to 18.3 us after the ramp. det rose 0.85 to 3.5 us into the ramp, with vbg at 0.17 to 0.25 V, at every corner but slow_cold | The detector was preset only while pd was high. With pd low from power-up nbias stays near 0 V during the ramp, so XNc sank nothing while XPc and the latch's pull-up raised det, and the latch held it: the kick never fired and XNsx held the start assist off, so the core crept up on the amplifier's own currents | XNds (W=0.5 L=0.5) pulls det low while st, the sense node of the bias generator's start device, is high. st rises whenever the bias must start, so a latch set during the ramp is cleared before the kick can act (read in the waveforms: det still rises on the ramp at every corner but slow_cold; at ff, -40 C, 1.98 V with a 3 us ramp it latched at 1.85 us and was cleared at 2.7 us, when st rose, and the kick then acted). All 15 runs of start_pdlow and start_pdlow_ff_cold_1v62 and _1v98 then met (1.1726 to 1.1746 V), vref in its window 1.8 to 3.7 us after the ramp, and 1 and 20 us ramps started too. The nominal wakes moved from 6.48, 9.50 and 4.48 us to 6.49, 9.45 and 4.48 us. The added device changes the mismatch that each fixed seed draws, so the 30-die figures moved with new dies | `signoff sim signoff/sokvar.toml ramp_pdlow -j 4` on commits 1cf9903 and 7849cb4; a plain ngspice copy of the ff, -40 C, 1.98 V, 3 us deck saving st, nbias, det, the kick and run; copies of four decks with 1 and 20 us ramps; `signoff sim ... wake macro ramp_pdlow -j 4`, `... mismatch trim -j 7` and the other benches on commit 7849cb4 |
| 122 | The noise bench stopped at every corner with `Noise simulation is not (yet) supported with 'option KLU'` | The macro's configuration selects KLU for every bench since commit 2dfcf96, and ngspice's noise analysis runs only with Sparse 1.3. The CI run leaves the noise bench out, as no row holds it, so no run showed it until the datasheet's figures were rerun | The noise deck selects Sparse 1.3 (`option sparse`) in its control block. Its figures then match the datasheet's from commit c5fa93e to their printed digits: 1525.3, 1505.5 and 1558.5 nV/rtHz at 1 kHz and 259.0, 245.5 and 277.4 uV rms from 10 Hz to 100 kHz at typical, slow_cold and fast_hot | `signoff sim signoff/sokvar.toml noise` at the three corners on commit 7849cb4, failing, and with the deck's change; a plain ngspice copy of the typical deck with `option sparse` |
| 123 | The wake after a short power-down missed 10 us at slow_cold with a high supply: 10.235 us after 2 us of power-down at 1.98 V, 10.185 us after 5 us and 9.903 us after 20 us; 10.097, 10.118 and 9.921 us at 1.8 V (row wake_short_pd, pd from a kit buffer, 2.5 ns steps) | After 2 us of power-down va and vb still hold 0.31 V at release. The assist's 0.6 V step on o1 and cc pulls va to -0.17 V and vb to +0.06 V, so when the detector ends the assist 5.3 us after release vb still leads va by about 80 mV. The pair sinks about 1 uA, o1 falls from 0.54 to 0.34 V through Rz, the gate line rises back from 0.70 to 0.77 V and vbg dips from 1.05 to 0.87 V; the core loop needs about 4 us more | Repaired in row 130, after six attempts that broke met rows, worsened a listed miss by more than a tenth or left too little margin (rows 124 to 129) | `signoff sim signoff/sokvar.toml wake_short --corner slow_cold -j 6 --at vdd=1.8,1.98 --at tpd=2u,5u,20u` on commit 3838cea; a plain ngspice copy of the 1.98 V, 2 us deck saving va, vb, gl, o1, cc, run and det |
| 124 | Attempt 1 at row 123: va and vb shorted by an NMOS gated by run for the whole assist. The wake after 2 us of power-down at slow_cold took 6.57, 7.89 and 7.98 us at 1.62, 1.8 and 1.98 V, and the nominal wakes 5.85, 6.40 and 4.08 us, but at fast_hot vref overshot 11.8 % and fell 17.6 % (wake_overshoot_pct and wake_fall_pct, met before), and the supply-ramp peak rose to 4.47 % at typical and 9.58 % at fast_hot | With its inputs shorted the amplifier most likely could not brake the core during the assist (not separated by a run); at fast_hot vbg peaked 23 % high | Not taken | `signoff sim signoff/sokvar.toml wake macro --samples 0 -j 3` and `... wake_short --corner slow_cold --at vdd=1.62,1.8,1.98 --at tpd=2u,20u` on a scratch copy of commit 3838cea with the change |
| 125 | Attempt 2: va and vb shorted in power-down and for about 1 us after release (a node held at vss in power-down, charged from a tenth of a bias unit into 0.1 pF, through a long-channel inverter). The wake after 2 us of power-down at slow_cold took 8.99, 9.88 and 9.54 us at 1.98, 1.8 and 1.62 V, but the wake at fast_hot fell 1.39 % (0.49 % before) and the nominal wake at slow_cold rose from 9.45 to 9.57 us | At fast_hot the equaliser had already ended 0.4 us after release, so only the equal start of va and vb acted. o1 then stayed at 0.46 V at the handover instead of falling to 0.40 V, vbg ran to 1.186 V and rang down to 1.157 V, and vref followed | Not taken | the same runs with this change; plain ngspice copies of the fast_hot wake deck with and without it, saving the same nodes |
| 126 | Attempt 3: the Rz bypass kept on for about 0.5 us after the assist ends (its gate on a node that follows run up through an NMOS diode and down through 262 kohm and 2 pF). The wakes took 14.2, 22.4 and 7.5 us at typical, slow_cold and fast_hot, and 21.5 to 22.0 us after 2 us of power-down at slow_cold | Not traced | Not taken | `signoff sim signoff/sokvar.toml wake macro --samples 0 -j 4` and `... wake_short --corner slow_cold --at vdd=1.62,1.8,1.98 --at tpd=2u` on a scratch copy with the change |
| 127 | Attempt 4: a faster slew of the gate line during the assist, with the clamp's replica XNrp narrowed from W=10 to 8 or 6, so that XN2 carries 7.5 or 10 times the assist's four units in place of 6. With W=6 the wake after 2 us of power-down at slow_cold took 9.96, 9.79 and 9.05 us at 1.98, 1.8 and 1.62 V and the nominal wakes 6.33, 9.05 and 4.33 us, but the supply-ramp peak at typical rose from 1.56 to 1.75 %; with W=8 the wake at 1.98 V still took 10.11 us (ramp peak 1.65 %) | The same clamp bounds how far o1 winds up while the supply ramp holds the core off (row 65), so a higher clamp raises the ramp peak as it speeds the wake | Not taken: W=6 worsens the listed ramp_overshoot_pct by more than a tenth of its figure, and W=8 does not meet the wake | `signoff sim signoff/sokvar.toml wake macro --samples 0 -j 2` and `... wake_short --corner slow_cold --at vdd=1.62,1.8,1.98 --at tpd=2u -j 2` on two scratch copies of commit c2c2d80 with the change |
| 128 | Attempt 5 at row 123: a pulse at the fall of run ties o1 to the mirror diode d1 (land = NOR(run, tm); run holds tm low, and after it falls a W=0.5 L=20 PMOS with its gate at vss recharges tm into a 5 x 5 um MIM capacitor). The pulse lasted 43, 70 and 61 ns at fast_hot, typical and slow_cold with 1.98 V. Nominal wakes 6.32 / 9.16 / 4.36 us, 9.56 us after 2 us of power-down at slow_cold and 1.98 V, overshoot at most 0.003 %, fall at most 0.50 %, supply-ramp peak 1.61 / 0.0001 / 1.07 %; but the wake at the crossing fast_hot_1v62 fell 2.01 % (0.72 % before), and over 90 dies wake_fall_mismatch read 2.10 % (typical sample 19; 1.10 % before). With an 8 x 8 um capacitor (107 ns at fast_hot) the wake at fast_hot fell 1.14 %. The same tie with the timer fed from pbias (12 % of a unit into an NMOS gate of W=8 or 16, L=2, or a MIM capacitor of 5 or 8 um) gave supply-ramp peaks of 5.1 to 6.0 % at typical | At slow_cold and 1.98 V the pulse only shares charge between o1 (0.55 V) and d1, which the false vb - va of row 123 has raised to 0.64 V; once it ends the pair pulls o1 down again, to 0.48 V 0.3 us later against 0.58 V running. At fast_hot the gate line is near its level when run falls, and the pair must pull o1 below d1 at once to stop it; the tie holds o1 at d1 instead, and the longer the pulse, the further vbg runs past its level. Fed from pbias, tm did not charge while the bias generator was off on the supply ramp, so land stayed high for up to 13 us with o1 tied to d1 while the core started | Not taken: it breaks the wake's fall at a crossing and worsens the listed wake_fall_mismatch by more than a tenth | `signoff sim signoff/sokvar.toml wake macro --samples 0` at the three corners, `... wake_short --corner slow_cold --at vdd=1.98 --at tpd=2u`, `BENCHES="wake wake_short macro" make crossings` and `... wake --samples 30` on scratch copies of commit bf51a78 with the change; plain ngspice copies of the fast_hot wake deck and the slow_cold 1.98 V wake_short deck saving run, land, o1, d1, cc, the gate line, va and vb |
| 129 | Attempt 6: o1 and cc tied for about 0.2 us after run falls (a 10 x 10 um capacitor on tm, the same always-on pull-up) to rf, one bias unit into a copy of the mirror unit (W=40 or 48, L=8), at which XN2 sinks P0's running current. The wake after 2 us of power-down at slow_cold and 1.98 V took 9.92 us, and the wake at fast_hot fell 0.85 to 0.89 %. The supply-ramp peak at typical fell from 1.56 to 0.04 % | rf can only sink its one unit. The pair, driven by the false vb - va, sinks about as much from o1, and pulled rf down with o1 from 0.58 to 0.50 V during the tie; after it o1 fell to 0.43 V | Not taken: 0.08 us of margin on the 10 us. The tie to rf with the inputs shorted is row 130 | the runs of row 128 (wake, macro, wake_short) on two scratch copies; a plain ngspice copy of the slow_cold 1.98 V wake_short deck saving rf, land, o1, cc, va and vb |
| 130 | Repair of row 123, attempt 7: the tie of row 129 with the inputs shorted as well. For about 0.2 us after run falls (0.16 / 0.25 / 0.50 us at fast_hot / typical / slow_cold, 0.22 us at slow_cold with 1.98 V) land shorts va to vb (XNeq) and holds o1 and cc at rf, which is fed only while tm is low | With its inputs shorted the pair neither sinks o1 on the false vb - va nor pulls rf down, and va and vb charge to their emitter level together (0.82 V at slow_cold with 1.98 V, 0.16 us after run falls); the core lands near its running current and the amplifier takes over from the emitters' true difference | Taken. The wake after 2, 5 and 20 us of power-down at slow_cold took 9.41, 9.54 and 9.45 us at 1.62 V, 9.63, 9.68 and 9.50 us at 1.8 V and 9.40, 9.39 and 9.22 us at 1.98 V (10.235 us before at 1.98 V after 2 us), and from the power-down operating point 6.32 / 8.10 / 3.75 us at typical / slow_cold / fast_hot and 6.60 and 7.08 us at slow_cold with 1.8 and 1.98 V. Nominal wakes 6.32 / 9.43 / 3.96 us (6.49 / 9.45 / 4.48 before), overshoot at most 0.0044 %, fall at most 0.51 %; supply-ramp peak 0.0034 / 0.0043 / 1.09 % (1.56 / 0.006 / 1.02 % before). Over 30 dies at each corner the wake falls at most 0.86 % (fast_hot sample 15), so wake_fall_mismatch is met, and overshoots at most 0.015 %, but 7 dies at slow_cold still take 10.06 to 10.43 us, rising monotonically on the core loop's own settling. Every crossing meets the wake rows (doc/crossings.md, section 1.5). From the power-down operating point vref still overshoots 34 % at typical (38 % before). Without the assist's switch (fault no_assist) the wake takes 14.8 and 24.8 us at typical and slow_cold, and without the three landing switches (fault no_landing) the wake after 2 us of power-down at slow_cold and 1.98 V takes 10.26 us | `signoff sim signoff/sokvar.toml wake_short --corner slow_cold --at vdd=1.62,1.8,1.98 --at tpd=2u,5u,20u`, `... wake --samples 30 -j 4`, every other bench at its rows' corners, `BENCHES="wake wake_short macro ramp_pdlow" JOBS=4 make crossings`, a scratch copy of the wake_short deck released from the power-down operating point, and `... wake` on a copy with tests/faults/no_assist.patch, all on the circuit of this commit; waveforms read of the nominal decks, of slow_cold samples 6 and 7, fast_hot sample 15 and typical sample 7, of the 13 wake_short runs (vref at most 0.013 % over its level, vbg falling back by up to 2.1 % before vref is released) and of the 15 ramp_pdlow runs |
| 131 | With the landing's devices of row 130, tc_corners at slow_cold rose from 9.68 to 10.09 ppm/C, model_vref at slow_cold from 0.74 to 0.82 mV and pad_error at fast_hot from 0.021 to 0.034 mV; all stay met. At slow_cold VREF sits 0.001 mV lower up to 50 C, 0.010 mV at 95 C and 0.080 mV at 125 C | The shift grows with temperature like a leakage. Without XNeq the TC read 10.14 ppm/C and without XNld 9.97 ppm/C, and with rf fed at all times (so that XNld sees no drain-source voltage) 10.04 ppm/C, so no single switch accounts for it; not traced further | Open; the rows keep their margin (40 ppm/C, 2 mV and 0.5 mV) | `signoff sim signoff/sokvar.toml tc --corner slow_cold` on commit bf51a78, on the circuit of commit 105a428 and on three scratch copies of it; tc_curve.txt compared point by point |
| 132 | An attempt at row 123 made before rows 128 to 130: two bias units into each of va and vb through PMOS switches while det is low, so that the emitters are charged before the core runs. The wake took 6.08 us at slow_cold and 5.94 us after 2 us of power-down at 1.98 V, but vref overshot 36.3 % and fell 41.5 % at fast_hot and overshot 5.5 % at typical, with supply-ramp peaks of 5.7 and 29.7 %; with the pulse of row 128 added the fast_hot overshoot was 17.5 % | Below the core's running current the injected current makes va stand above vb, so the pair pushes o1 up with the assist (0.59 V at fast_hot against 0.51 V), the gate line slews faster, and when run falls it runs on to 0.66 V against its level of 0.825 V while the pair, limited to 1 uA into Cc, brings o1 down | Not taken | `signoff sim signoff/sokvar.toml wake macro --samples 0` at the three corners and `... wake_short --corner slow_cold --at vdd=1.98 --at tpd=2u` on scratch copies of commit bf51a78; a plain ngspice copy of the fast_hot wake deck saving va, vb, o1, cc, d1, the gate line, run and det |

## 3 Spread over mismatch

Each device group's share of the spread was taken from the mismatch bench at typical over the 30 fixed-seed dies, on scratch copies in which every kit device outside one group carries mult=1e6. In the kit's models mult appears only in the mismatch terms (AGAUSS over the root of l w mult) of the MOS, res_high_po and pnp_05v5 models, so those devices lose their mismatch while the group keeps its own draws. The copy without mult reproduced the real run exactly, and the groups add linearly die by die (worst residual 0.001 mV on the offset and 0.095 mV on VREF). The extracted core stood in for the core's schematic.

The table gives the sigma of each group alone for the amplifier of commit a75ae7f (pair W=200 L=5, mirror W=40 L=8).

| Group | ea_offset_mv sigma | vref_mv sigma |
|---|---|---|
| Whole die | 0.577 mV | 7.63 mV |
| EA input pair | 0.415 mV | 4.29 mV |
| EA NMOS mirror | 0.355 mV | 3.67 mV |
| EA tail and second stage | 0.007 mV | 0.07 mV |
| P0 to P3 | 0.002 mV | 2.34 mV |
| Core resistors | 0.002 mV | 2.47 mV |
| PNPs | 0.001 mV | 0.69 mV |
| Ncorr | 0.000 mV | 0.04 mV |
| Buffer | 0.000 mV | 1.05 mV |
| Start-up and mux | 0.023 mV | 0.23 mV |

The pair and the mirror give nearly all of the offset, and through it about 5.6 of the 7.6 mV of VREF. Their root sum of squares (0.546 and 6.71 mV) falls short of the whole because the pair's and the mirror's draws happen to be correlated over these 30 seeds. The buffer's 1.05 mV was left as it is.

## 4 Slope trim

The trim's step and range were set from the spread of the hot-side core. For each of the 30 fixed-seed dies of the tc bench at typical (extracted core, commit b17f6a2, `signoff sim signoff/sokvar.toml tc --corner typical --samples 30`), a PTAT shift of x (T / 300.15 K) was added to the swept VREF and x chosen for the lowest box TC. The shift that brings each die to its own floor is 3.11 mV sigma at 27 C, 8.1 mV at worst, and the floors are 5.73 ppm/C on average and 6.98 ppm/C at worst. With the shift quantised in PTAT steps and the best step taken, the worst die ends at the values below.

| Step at 27 C | Codes for four sigma | Mean TC after trim | Worst TC after trim |
|---|---|---|---|
| none (ideal) | | 5.73 ppm/C | 6.98 ppm/C |
| 0.26 mV | 96 | 5.82 ppm/C | 7.10 ppm/C |
| 0.50 mV | 50 | 5.87 ppm/C | 7.17 ppm/C |
| 1.06 mV | 24 | 6.12 ppm/C | 7.67 ppm/C |

The bow of the hot-side core is about a third of the first core's, so a step of about 0.9 mV costs at most 0.7 ppm/C, and four sigma of the shift is 12.4 mV. A 5-bit word then covers the range with its own tap for every code, where 7 bits would have been needed for 0.3 mV steps. The 7-bit tree was built first and was too slow to simulate (row 99).

The string divides a whole unit's drop into 12 equal steps: each of the four coarse units around vbg carries 11 whole units in parallel, so a tap sits at an exact fraction of the coarse unit's drop whatever the heads' TC, and all units are the W=1 L=10 unit of R2. The step is 0.851 mV a code at 27 C on the extracted core (row 100), and the tester's typical data (commit b0263a6) give 0.642, 0.850 and 1.171 mV at -40, 27 and 125 C, 3 % below and 4 % above a PTAT step at the ends, which the tester and the model carry as step(T).

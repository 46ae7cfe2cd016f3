# Sokvar design notes

## 1 Curvature correction

Ncorr (nfet_01v8, W 0.5 µm) draws its current from ve2, the emitter node of the eight Q2 units, and is placed inside the core loop. With its gate on va the current is largest cold, so the cold end of vbg is lifted and R2/R1 must rise to restore the tilt. Each point of the sweep below is the best tilt of one Ncorr configuration, found by stepping P3's width from 29.0 to 30.4 µm in 0.2 µm steps (0.1 µm moves I3 by 0.3 % and vbg by about 2.5 mV). The figures are the tc bench's tc_ppm and the highest vref of the sweep, on the schematic at typical.

The table is made by `tools/ncorr_sweep.sh` (make ncorr-sweep), which runs `signoff sim signoff/sokvar.toml tc --corner typical` on a copy of the macro for each point.

The sweep was run on 2026-12-25 with the circuit of this commit, apart from Ncorr and P3.

| Ncorr | Gate | Best P3 width | tc_ppm | vref over -40 to 125 C |
|---|---|---|---|---|
| none | | 28.9 um | 21.1 | 1.2285 to 1.2328 V |
| one L=20 | va | 29.9 um | 23.8 | 1.2546 to 1.2595 V (at 30.0 um vref passes 1.26 V and the bench prints no figure) |
| two L=20 in series | va | 29.6 um | 12.6 | 1.2465 to 1.2491 V |
| two L=20 in series | vbe | 29.6 um | 12.6 | 1.2465 to 1.2490 V |
| two L=20 in series | R2 tap 25, about 0.97 V | 29.0 um | 69.1 | 1.2445 to 1.2588 V (above 29.0 um vref passes 1.26 V) |
| three L=20 in series | va | 29.35 um | 15.3 | 1.2401 to 1.2433 V |
| four L=20 in series | va | 29.2 um | 17.2 | 1.2364 to 1.2399 V |

A longer Ncorr corrects too little, and a shorter one corrects so much that the tilt can only be restored with vref above 1.26 V.

The design uses two L=20 µm devices in series with the gate on va and P3 at 29.6 µm. The plan's hot-side variant (gate on a flat node near the NMOS threshold) was not built, because every node of the core that sits near 0.5 V falls with temperature; it needs a high-value tap of vbg, which the first cut does not have. The taps of R2 behave like vbe, as the table shows.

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

# ============================================================================
# __init__.py  Tester procedure of the Sokvar macro
# ============================================================================
"""Die TC of the Sokvar macro from pad readings at two tester temperatures.

Usage: python3 -m tester COLD_READINGS HOT_READINGS (in either order)

Readings
--------
One plain text file an insertion holds the four pad readings in volts, one
"name = value" line each, read at the end of a 16 us dwell of the test mux
(tmux_en high) with the pad loaded by 1 Gohm and 10 pF:

    name   code   node
    vref   0      vref
    vbe    1      vbe, the VBE of Q3
    ve2    2      ve2, the emitter node of the eight Q2 units
    vss    3      vss, the zero of the pad path

An optional "die = NAME" line names the die; where both files name one, the
names must agree. Blank lines and text after "#" are ignored. Every reading
must be given exactly once as a finite number, and a reading that is missing,
repeated, unknown or not a number is an error.

Method
------
The die temperature of each insertion is taken from its own PTAT term,
vbe - ve2, as the T that solves vbe - ve2 = r(T) kT/q. The ratio r(T) is
not ln 8 (2.079): the divider of vbg takes part of Q3's current and Ncorr
part of Q2's, so r is 2.011 at -40 C, 2.047 at 27 C and 2.104 at 125 C on
the simulated typical die. The tester's chuck temperature
is not used. vss is taken off vref before use, and cancels in vbe - ve2.

The two insertions give VREF at two die temperatures, which fix a level and a
tilt. The shape of VREF(T) beyond a line, the residual bow that two points
cannot see, is taken from the simulated typical die: the estimate is the
typical VREF(T) plus the line that carries it through both readings,
evaluated on the 5 C grid from -40 to 125 C. Its box TC,
(max - min)/(mean * 165 C), is held against 15 ppm/C (the specification's
limit at typical) and 40 ppm/C (its limit at every corner).

r(T), the typical VREF(T) and VREF's step per trim code are in typical.csv
beside this file, written by tools/tester_constants.py from the sweep bench
of tester/sokvar_tester.toml at typical. The file names its runs. While the
core's layout lags the trim string, the file is written from the core's
schematic (--schematic).

Trim code
---------
Both insertions are read at trim code 0. The step per code, step(T), is
VREF's change from code -16 to code 15 at each temperature of the typical
die, divided by 31. It is not assumed PTAT: on the schematic core it is
0.642 mV at -40 C, 0.850 mV at 27 C and 1.171 mV at 125 C, 3 % below and
4 % above a PTAT step at the ends, since the string's resistors carry their
own TC. Each code from -16 to 15 predicts the trimmed die as the estimate plus
code times step(T), and the code of lowest predicted box TC is chosen. Codes
whose predictions lie within 0.01 ppm/C of the lowest count as equal, and
the one of smallest magnitude is taken. The code, the predicted trimmed TC
and the predicted VREF at 27 C are printed, with the trimmed TC held against
both limits.

The best code lies beyond the range when the lowest prediction falls on
code 15 (or -16) and code 16 (or -17), predicted the same way, is lower
still. The die then gets the nearest code, a "trim range FAIL" line and its
own exit status, 3. A die whose lowest prediction falls on an end code and
rises past it is in range.

A trim at one temperature cannot replace this. A die's error has a constant
part (the amplifier's offset) as well as a PTAT part, and a code that brings
VREF back to its typical level at 27 C takes the constant part for a slope.

The insertions are taken at -40 and 125 C, the ends of the box. Only the bow
between them then comes from simulation, and a reading error reaches the
estimate without gain. An insertion at 25 C in place of -40 C would have to
extrapolate the cold end over 65 C: applied to the swept curves of the 27
in-window samples of the sweep bench at typical, it gave errors of -0.7 to
+2.7 ppm/C, against -1.6 to +1.5 ppm/C for -40 and 125 C.

Assumptions and residuals
-------------------------
The figures below come from tools/tester_constants.py (the sweep bench at
the three corners, commit b55dc48) and from make tester-check (commit
56f3a3c), both on the extracted core.

- The die's PTAT ratio is the typical r(T). At slow_cold the die reads
  0.40 K cold at -40 C and 0.16 K cold at 125 C, at fast_hot 0.31 and 0.27 K
  hot. Mismatch of the PNPs and of the P2 and P3 currents shifts r by
  a near constant, and the 30 samples at typical read -42.3 to -38.5 C at
  -40 C and 123.4 to 126.3 C at 125 C. With ln 8 in place of r(T) every die
  reads about 7 K hot and the estimate rises by 1.7 to 1.9 ppm/C.
- The die's bow is the typical bow. At slow_cold and fast_hot the shape of
  VREF(T) beyond a line differs from the typical one by up to 94 and 147 uV,
  which moves the estimate by -0.45 and +0.64 ppm/C. With both residuals the
  estimates at the corners are within 0.58 ppm/C of the tc bench.
- Mismatch changes the bow of single dies by up to about 0.3 mV, which no
  pair of readings can see. Over the 27 samples at typical with a box TC
  from the tc bench, the estimate is within -1.62 to +1.45 ppm/C of it
  (0.68 ppm/C rms).
- The readings are settled. Entering code 1 from idle drags vbe, vbg and
  vref down for up to 8 us at slow_cold, so every code dwells 16 us.

Exit status: 0 every limit met, 1 a limit failed (untrimmed or trimmed), 2
error (no verdict), 3 the best code lies beyond the range.
"""

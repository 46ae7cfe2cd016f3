#!/usr/bin/env python3
# ============================================================================
# test_model_fit.py  Known-answer tests of model/fit.py
# ============================================================================
import contextlib
import io
import math
import os
import sys
import tempfile
import unittest
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "model"))
import fit  # noqa: E402

CASES = ROOT / "tests" / "cases" / "model"
TC = ["temp-sweep", "vref"]
PSRR = ["frequency", "ripple", "ripple"]

# Cubic of the tc_*.txt cases, about 27 C
KNOWN_VREF = (1.2480, 1.5e-5, -3.0e-7, 8.0e-11)


def read_curve(name):
    table = fit.read_table(CASES / name, PSRR)
    return table[:, 0], table[:, 1] + 1j * table[:, 2]


def core_sweep(crossings, gate=np.linspace(1.0, 0.0, 11)):
    """Two-level sweep, gate line inside, one balance point a temperature
    at crossings[k]; vbg there is 1.2 V plus 1 mV for each temperature."""
    rows = []
    for k, cross in enumerate(crossings):
        for level in gate:
            core = (1.0 - level) * 10e-6
            va = 0.6 + 0.1 * (level - cross) if core else 0.0
            vb = 0.6 if core else 0.0
            vbg = 1.2 + 1e-3 * k + 0.05 * (cross - level)
            rows.append((level, va, vb, vbg, core))
    return np.array(rows)


class Tables(unittest.TestCase):
    def test_columns_read(self):
        table = fit.read_table(CASES / "tc_ascending.txt", TC)
        self.assertEqual(table.shape, (34, 2))
        self.assertEqual((table[0, 0], table[-1, 0]), (-40.0, 125.0))

    def test_bad_tables_fail(self):
        for name in ("tc_garbled.txt", "tc_nan.txt", "no_such_file.txt"):
            with self.subTest(case=name):
                with self.assertRaises(fit.FitError):
                    fit.read_table(CASES / name, TC)

    def test_wrong_columns_fail(self):
        with self.assertRaises(fit.FitError):
            fit.read_table(CASES / "tc_ascending.txt", ["temp-sweep", "vbg"])
        with self.assertRaises(fit.FitError):
            fit.read_table(CASES / "psrr_known.txt", TC)


class Figures(unittest.TestCase):
    def test_known(self):
        text = (CASES / "wake_known.log").read_text()
        self.assertAlmostEqual(fit.read_figures(text, ["t_wake_us"])["t_wake_us"], 5.298317367, places=12)

    def test_bad_logs_fail(self):
        for name in ("wake_garbled.log", "wake_missing.log", "wake_twice.log", "wake_nan.log"):
            with self.subTest(case=name):
                with self.assertRaises(fit.FitError):
                    fit.read_figures((CASES / name).read_text(), ["t_wake_us"])


class VrefFit(unittest.TestCase):
    def check(self, name):
        table = fit.read_table(CASES / name, TC)
        coefficients, residual = fit.fit_vref(table[:, 0], table[:, 1])
        for got, known in zip(coefficients, KNOWN_VREF):
            self.assertAlmostEqual(got / known, 1.0, delta=1e-6)
        self.assertLess(residual, 1e-9)

    def test_ascending(self):
        self.check("tc_ascending.txt")

    def test_descending(self):
        self.check("tc_descending.txt")

    def test_missing_point_fails(self):
        table = fit.read_table(CASES / "tc_missing.txt", TC)
        with self.assertRaisesRegex(fit.FitError, "missing \\[60\\]"):
            fit.fit_vref(table[:, 0], table[:, 1])

    def test_not_a_number_fails(self):
        table = fit.read_table(CASES / "tc_ascending.txt", TC)
        values = table[:, 1].copy()
        values[7] = math.nan
        with self.assertRaises(fit.FitError):
            fit.fit_vref(table[:, 0], values)

    def test_polynomial_matches_fit(self):
        table = fit.read_table(CASES / "tc_descending.txt", TC)
        self.assertLess(np.max(np.abs(fit.vref_poly(KNOWN_VREF, table[:, 0]) - table[:, 1])), 1e-9)


class StepFit(unittest.TestCase):
    KNOWN = (0.85e-3, 2.8e-6, -4e-9)

    def sweeps(self, low_code=-16, high_code=15):
        temps = np.array(fit.MACRO_TEMPS, dtype=float)
        base = fit.vref_poly(KNOWN_VREF, temps)
        step = fit.vref_poly(self.KNOWN, temps)
        return temps, base + low_code * step, base + high_code * step

    def test_known_step(self):
        temps, low, high = self.sweeps()
        coefficients, residual = fit.fit_step([temps, temps], low, high)
        for got, known in zip(coefficients, self.KNOWN):
            self.assertAlmostEqual(got / known, 1.0, delta=1e-6)
        self.assertLess(residual, 1e-12)

    def test_descending_sweeps(self):
        temps, low, high = self.sweeps()
        coefficients, _ = fit.fit_step([temps[::-1], temps], low[::-1], high)
        self.assertAlmostEqual(coefficients[0] / self.KNOWN[0], 1.0, delta=1e-6)

    def test_codes_swapped_change_sign(self):
        temps, low, high = self.sweeps()
        coefficients, _ = fit.fit_step([temps, temps], high, low)
        self.assertAlmostEqual(coefficients[0] / self.KNOWN[0], -1.0, delta=1e-6)

    def test_wrong_distance_is_seen(self):
        temps, low, high = self.sweeps(-8, 8)
        coefficients, _ = fit.fit_step([temps, temps], low, high)
        self.assertAlmostEqual(coefficients[0] / self.KNOWN[0], 16 / 31, delta=1e-6)

    def test_equal_codes_fail(self):
        temps, low, high = self.sweeps()
        with self.assertRaises(fit.FitError):
            fit.fit_step([temps, temps], low, high, codes=(3, 3))

    def test_missing_point_fails(self):
        temps, low, high = self.sweeps()
        with self.assertRaises(fit.FitError):
            fit.fit_step([temps[1:], temps], low[1:], high)

    def test_not_a_number_fails(self):
        temps, low, high = self.sweeps()
        high = high.copy()
        high[4] = math.nan
        with self.assertRaises(fit.FitError):
            fit.fit_step([temps, temps], low, high)


class CoreBalance(unittest.TestCase):
    def test_one_crossing_each_temperature(self):
        crossings = np.linspace(0.35, 0.55, 34)
        values = fit.core_vbg(core_sweep(crossings))
        self.assertEqual(len(values), 34)
        self.assertLess(np.max(np.abs(values - (1.2 + 1e-3 * np.arange(34)))), 1e-12)

    def test_sweep_upwards(self):
        sweep = core_sweep(np.full(34, 0.45), gate=np.linspace(0.0, 1.0, 11))
        self.assertAlmostEqual(fit.core_vbg(sweep)[3], 1.203, places=12)

    def test_no_crossing_fails(self):
        crossings = np.full(34, 0.45)
        crossings[20] = -0.5
        with self.assertRaisesRegex(fit.FitError, "at 60 C: 0 balance points"):
            fit.core_vbg(core_sweep(crossings))

    def test_two_crossings_fail(self):
        level = np.linspace(1.0, 0.0, 11)
        core = (1.0 - level) * 10e-6
        va = 0.6 + 0.01 * (-1.0)**np.arange(11)
        with self.assertRaisesRegex(fit.FitError, "balance points"):
            fit.balance(level, va, np.full(11, 0.6), np.full(11, 1.2), core)

    def test_dead_point_skipped(self):
        level = np.array([1.0, 0.9, 0.8, 0.7, 0.6])
        core = np.array([0.0, 0.5e-6, 0.8e-6, 2e-6, 4e-6])
        va = np.array([0.0, 0.01, -0.01, 0.02, -0.02])
        vb = np.zeros(5)
        vbg = np.array([0.0, 0.4, 0.5, 1.2, 1.3])
        self.assertAlmostEqual(fit.balance(level, va, vb, vbg, core), 1.25, places=12)

    def test_short_sweep_fails(self):
        with self.assertRaisesRegex(fit.FitError, "do not split"):
            fit.core_vbg(core_sweep(np.full(34, 0.45))[:-1])


class SupplyFit(unittest.TestCase):
    def test_known_curve(self):
        freq, ripple = read_curve("psrr_known.txt")
        gain0, f_zero, f_pole = fit.fit_supply(freq, ripple)
        self.assertAlmostEqual(gain0 / 1e-3, 1.0, delta=1e-4)
        self.assertAlmostEqual(f_zero / 1.2e3, 1.0, delta=0.01)
        self.assertAlmostEqual(f_pole / 4e5, 1.0, delta=0.01)

    def test_model_on_curve_at_1khz_and_peak(self):
        freq, ripple = read_curve("psrr_known.txt")
        gain0, f_zero, f_pole = fit.fit_supply(freq, ripple)
        model = np.abs(fit.supply_ripple(gain0, f_zero, f_pole, np.array([1e3, 1e12])))
        self.assertAlmostEqual(model[0] / fit.ripple_at(freq, np.abs(ripple)), 1.0, delta=1e-9)
        self.assertAlmostEqual(model[1] / np.max(np.abs(ripple)), 1.0, delta=1e-6)

    def test_inverted_supply_gain(self):
        freq, ripple = read_curve("psrr_inverted.txt")
        gain0, f_zero, f_pole = fit.fit_supply(freq, ripple)
        self.assertAlmostEqual(gain0 / -2e-3, 1.0, delta=1e-4)
        self.assertAlmostEqual(f_zero / 2.5e3, 1.0, delta=0.01)
        self.assertAlmostEqual(f_pole / 1e5, 1.0, delta=0.01)

    def test_flat_curve_fails(self):
        freq, ripple = read_curve("psrr_flat.txt")
        with self.assertRaisesRegex(fit.FitError, "does not rise"):
            fit.fit_supply(freq, ripple)

    def test_short_sweep_fails(self):
        freq, ripple = read_curve("psrr_short.txt")
        with self.assertRaisesRegex(fit.FitError, "decade"):
            fit.fit_supply(freq, ripple)

    def test_falling_frequencies_fail(self):
        freq, ripple = read_curve("psrr_known.txt")
        with self.assertRaisesRegex(fit.FitError, "not rising"):
            fit.fit_supply(freq[::-1], ripple[::-1])

    def test_not_a_number_fails(self):
        freq, ripple = read_curve("psrr_known.txt")
        ripple[40] = complex(math.nan, 0)
        with self.assertRaises(fit.FitError):
            fit.fit_supply(freq, ripple)


class Wake(unittest.TestCase):
    def test_tau(self):
        self.assertAlmostEqual(fit.wake_tau(5.298317367e-6), 1e-6, delta=1e-15)

    def test_bad_time_fails(self):
        for value in (0.0, -1e-6, math.nan):
            with self.subTest(value=value):
                with self.assertRaises(fit.FitError):
                    fit.wake_tau(value)


class WorstError(unittest.TestCase):
    def test_both_orders(self):
        temps = np.arange(-40, 126, 15.0)
        macro = 1.24 + 1e-6 * temps
        model = macro + 1e-4
        model[10] -= 4e-4                   # 110 C, 0.3 mV low
        model[1] += 1.5e-4                  # -25 C, 0.25 mV high
        for order in (slice(None), slice(None, None, -1)):
            with self.subTest(order=order.step):
                error, at = fit.worst_error(temps[order], model[order], temps[::-1], macro[::-1])
                self.assertAlmostEqual(error, 3e-4, delta=1e-12)
                self.assertEqual(at, 110.0)

    def test_missing_point_fails(self):
        temps = np.arange(-40, 126, 15.0)
        with self.assertRaises(fit.FitError):
            fit.worst_error(temps[1:], np.ones(11), temps, np.ones(12))


class Command(unittest.TestCase):
    def test_outside_signoff_exits_non_zero(self):
        output = io.StringIO()
        saved = {name: os.environ.pop(name) for name in list(os.environ) if name.startswith("SIGNOFF_")}
        try:
            with contextlib.redirect_stdout(output):
                self.assertEqual(fit.main(), 1)
        finally:
            os.environ.update(saved)
        self.assertIn("Error: ", output.getvalue())

    def test_failed_simulation_raises(self):
        with tempfile.TemporaryDirectory() as work:
            (Path(work) / ".spiceinit").write_text(fit.SPICEINIT)
            deck = "broken\nV1 a 0 1\nR1 a 0 1k\n.control\nop\nnot_a_command\n.endc\n.end\n"
            with self.assertRaises(fit.FitError):
                fit.run_deck("broken.sp", Path(work), {}, text=deck)

    def test_unreplaced_placeholder_raises(self):
        with tempfile.TemporaryDirectory() as work:
            with self.assertRaisesRegex(fit.FitError, "@HEADER@"):
                fit.run_deck("core.sp", Path(work), {})


if __name__ == "__main__":
    unittest.main()

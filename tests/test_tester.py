#!/usr/bin/env python3
# ============================================================================
# test_tester.py  Known-answer tests of the tester procedure
# ============================================================================
import contextlib
import csv
import io
import math
import subprocess
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import tester_constants  # noqa: E402
sys.path.insert(0, str(ROOT / "benches"))
import trim as trim_bench  # noqa: E402
from tester import procedure  # noqa: E402
from tester.__main__ import EXIT_RANGE, main  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tester"
TYPICAL = CASES / "typical.csv"


def expected_cases(name="expected.csv"):
    lines = [line for line in (CASES / name).read_text().splitlines()
             if line and not line.startswith("#")]
    return list(csv.DictReader(lines))


def trim_cases():
    return expected_cases("trim_expected.csv")


def run(*names, typical=TYPICAL):
    """Exit status, stdout and stderr of the command line."""
    out, err = io.StringIO(), io.StringIO()
    with contextlib.redirect_stdout(out), contextlib.redirect_stderr(err):
        try:
            status = main([str(CASES / name) for name in names] + ["--typical", str(typical)])
        except SystemExit as exit:
            status = exit.code
    return status, out.getvalue(), err.getvalue()


def estimate(cold, hot):
    typical = procedure.Typical.load(TYPICAL)
    return procedure.estimate(procedure.read_insertion(CASES / cold),
                              procedure.read_insertion(CASES / hot), typical)


def trim(first, second, typical=None):
    typical = typical or procedure.Typical.load(TYPICAL)
    result = procedure.estimate(procedure.read_insertion(CASES / first),
                                procedure.read_insertion(CASES / second), typical)
    return procedure.choose_code(result, typical)


def flat_estimate(best, typical):
    """A die whose estimate is flat at 1.2 V at code best, a real number."""
    curve = [1.2 - best * step for step in typical.steps]
    return procedure.Estimate([], list(typical.temps), curve, procedure.box_ppm(curve, typical.span_c))


class KnownAnswers(unittest.TestCase):
    def test_cases_cover_both_verdicts(self):
        answers = sorted(float(case["tc_ppm"]) for case in expected_cases())
        self.assertLess(answers[0], 15)
        self.assertGreater(answers[-1], 40)

    def test_estimate(self):
        for case in expected_cases():
            with self.subTest(case=case["case"]):
                result = estimate(case["cold_file"], case["hot_file"])
                self.assertAlmostEqual(result.tc_ppm, float(case["tc_ppm"]), delta=0.15)
                self.assertAlmostEqual(result.insertions[0].temp_c, float(case["cold_c"]), delta=0.05)
                self.assertAlmostEqual(result.insertions[1].temp_c, float(case["hot_c"]), delta=0.05)
                self.assertAlmostEqual(result.curve[0], float(case["vref_cold_end_v"]), delta=30e-6)
                self.assertAlmostEqual(result.curve[-1], float(case["vref_hot_end_v"]), delta=30e-6)
                self.assertEqual((result.temps[0], result.temps[-1]), (-40, 125))

    def test_tilts_of_both_signs(self):
        up = estimate("tilt_up_cold.txt", "tilt_up_hot.txt")
        down = estimate("tilt_down_cold.txt", "tilt_down_hot.txt")
        self.assertGreater(up.curve[-1] - up.curve[0], 3e-3)
        self.assertLess(down.curve[-1] - down.curve[0], -3e-3)

    def test_hot_insertion_first(self):
        for case in expected_cases():
            with self.subTest(case=case["case"]):
                forward = estimate(case["cold_file"], case["hot_file"])
                backward = estimate(case["hot_file"], case["cold_file"])
                self.assertEqual(forward.tc_ppm, backward.tc_ppm)
                self.assertTrue(backward.insertions[0].source.endswith(case["cold_file"]))

    def test_zero_of_the_pad_path(self):
        # tilt_up reads vss +0.3 mV cold and -0.2 mV hot, which moves the
        # box by about 2.4 ppm/C where it is not taken off
        result = estimate("tilt_up_cold.txt", "tilt_up_hot.txt")
        self.assertAlmostEqual(result.insertions[0].vss, 0.0003, places=9)
        self.assertAlmostEqual(result.insertions[1].vss, -0.0002, places=9)
        self.assertAlmostEqual(result.tc_ppm, 20.1457, delta=0.15)


class TrimCode(unittest.TestCase):
    """Codes of the trim dies against the answers of tools/tester_cases.py."""

    def test_code_tc_and_level(self):
        for case in trim_cases():
            with self.subTest(case=case["case"]):
                chosen = trim(case["cold_file"], case["hot_file"])
                self.assertEqual(chosen.code, int(case["code"]))
                self.assertEqual(chosen.in_range, case["in_range"] == "1")
                self.assertAlmostEqual(chosen.tc_ppm, float(case["tc_ppm"]), delta=0.01)
                self.assertAlmostEqual(chosen.vref_room, float(case["vref_room_v"]), delta=5e-6)

    def test_insertions_swapped(self):
        for case in trim_cases():
            with self.subTest(case=case["case"]):
                chosen = trim(case["hot_file"], case["cold_file"])
                self.assertEqual(chosen.code, int(case["code"]))
                self.assertEqual(chosen.in_range, case["in_range"] == "1")

    def test_room_trim_picks_another_code(self):
        # Each in-range die carries a constant error that a trim of VREF back
        # to its typical level at 27 C would take for a slope
        for case in trim_cases():
            if case["in_range"] == "1":
                with self.subTest(case=case["case"]):
                    self.assertNotEqual(int(case["room_code"]), int(case["code"]))
                    self.assertGreater(abs(int(case["code"])), 3)
                    self.assertGreater(float(case["runner_up_ppm"]) - float(case["tc_ppm"]), 0.2)

    def test_cases_see_step_scale_and_sign(self):
        # A doubled step or a negated code must move every in-range code
        typical = procedure.Typical.load(TYPICAL)
        doubled = procedure.Typical.load(TYPICAL)
        doubled.steps = [2 * step for step in typical.steps]
        negated = procedure.Typical.load(TYPICAL)
        negated.steps = [-step for step in typical.steps]
        for case in trim_cases():
            if case["in_range"] == "1":
                with self.subTest(case=case["case"]):
                    code = int(case["code"])
                    self.assertNotEqual(trim(case["cold_file"], case["hot_file"], doubled).code, code)
                    self.assertNotEqual(trim(case["cold_file"], case["hot_file"], negated).code, code)

    def test_beyond_the_range(self):
        for case, nearest, side in (("beyond_high", 15, 1), ("beyond_low", -16, -1)):
            with self.subTest(case=case):
                chosen = trim(f"{case}_cold.txt", f"{case}_hot.txt")
                self.assertEqual((chosen.code, chosen.beyond), (nearest, side))
                past = procedure.box_ppm(
                    procedure.trimmed(estimate(f"{case}_cold.txt", f"{case}_hot.txt"),
                                      procedure.Typical.load(TYPICAL), nearest + side),
                    165)
                self.assertLess(past, chosen.tc_ppm)

    def test_end_code_with_its_minimum_inside(self):
        # Least TC at code 15 while code 16 would be worse is in range
        typical = procedure.Typical.load(TYPICAL)
        chosen = procedure.choose_code(flat_estimate(15.2, typical), typical)
        self.assertEqual((chosen.code, chosen.in_range), (15, True))
        chosen = procedure.choose_code(flat_estimate(15.8, typical), typical)
        self.assertEqual((chosen.code, chosen.in_range), (15, False))

    def test_ties_to_the_smaller_magnitude(self):
        typical = procedure.Typical.load(TYPICAL)
        for best, code in ((2.5, 2), (-2.5, -2), (0.5, 0), (-0.5, 0)):
            with self.subTest(best=best):
                chosen = procedure.choose_code(flat_estimate(best, typical), typical)
                self.assertEqual(chosen.code, code)
        chosen = procedure.choose_code(flat_estimate(2.6, typical), typical)
        self.assertEqual(chosen.code, 3)

    def test_step_from_the_end_codes(self):
        low = {"temp_c": [-40.0, 125.0], "vref_v": [1.1600, 1.1500]}
        high = {"temp_c": [-40.0, 125.0], "vref_v": [1.1817, 1.1863]}
        steps = tester_constants.step_column(low, high)
        self.assertAlmostEqual(steps[0], 0.0217 / 31, places=12)
        self.assertAlmostEqual(steps[1], 0.0363 / 31, places=12)
        with self.assertRaises(procedure.TesterError):
            tester_constants.step_column(low, {"temp_c": [-40.0, 120.0], "vref_v": [1.18, 1.18]})

    def test_bad_step_column(self):
        text = TYPICAL.read_text()
        for label, changed in (("negative", text.replace(",8.", ",-8.", 1)),
                               ("three columns", text.replace("vref_v,step_v", "vref_v"))):
            with self.subTest(label=label):
                with tempfile.TemporaryDirectory() as folder:
                    path = Path(folder) / "typical.csv"
                    path.write_text(changed)
                    with self.assertRaises(procedure.TesterError):
                        procedure.Typical.load(path)


class CommandLine(unittest.TestCase):
    def test_verdicts_and_status(self):
        for case, status, verdicts in (("nominal", 0, ["PASS", "PASS"]),
                                       ("tilt_up", 1, ["FAIL", "PASS"]),
                                       ("steep", EXIT_RANGE, ["FAIL", "FAIL"])):
            with self.subTest(case=case):
                code, out, _ = run(f"{case}_hot.txt", f"{case}_cold.txt")
                self.assertEqual(code, status)
                lines = [line.split() for line in out.splitlines() if line.startswith("limit")]
                self.assertEqual([line[1] for line in lines], ["15", "40"])
                self.assertEqual([line[-1] for line in lines], verdicts)

    def test_bad_readings_give_no_verdict(self):
        pairs = [
            ("missing_vref.txt", "nominal_hot.txt"),
            ("garbled_vbe.txt", "nominal_hot.txt"),
            ("nan_ve2.txt", "nominal_hot.txt"),
            ("twice_vss.txt", "nominal_hot.txt"),
            ("unknown_name.txt", "nominal_hot.txt"),
            ("swapped_codes.txt", "nominal_hot.txt"),
            ("empty.txt", "nominal_hot.txt"),
            ("close_cold.txt", "close_hot.txt"),
            ("tilt_up_cold.txt", "other_die.txt"),
            ("nominal_cold.txt", "no_such_file.txt"),
            ("nominal_cold.txt",),
            ("nominal_cold.txt", "nominal_hot.txt", "steep_hot.txt"),
        ]
        for names in pairs:
            with self.subTest(names=names):
                code, out, err = run(*names)
                self.assertEqual(code, 2)
                self.assertNotRegex(out + err, "PASS|FAIL")
                self.assertIn("no verdict", err)

    def test_errors_name_the_reading(self):
        for name, words in (("missing_vref.txt", "missing: vref"),
                            ("garbled_vbe.txt", "not a number"),
                            ("nan_ve2.txt", "not finite"),
                            ("swapped_codes.txt", "not positive")):
            with self.subTest(name=name):
                _, _, err = run(name, "nominal_hot.txt")
                self.assertIn(words, err)
                self.assertIn(name, err)

    def test_trim_lines(self):
        code, out, _ = run("trim_up_hot.txt", "trim_up_cold.txt")
        self.assertEqual(code, 1)
        case = next(case for case in trim_cases() if case["case"] == "trim_up")
        self.assertIn(f"trim code          {int(case['code']):+d}\n", out)
        self.assertIn(f"trimmed tc         {float(case['tc_ppm']):.2f} ppm/C", out)
        self.assertRegex(out, r"trimmed vref       1\.2573\d\d V at 27 C")
        lines = [line.split() for line in out.splitlines() if line.startswith("trimmed limit")]
        self.assertEqual([line[-1] for line in lines], ["PASS", "PASS"])
        self.assertNotIn("trim range", out)

    def test_beyond_the_range(self):
        for case, nearest, side in (("beyond_high", "+15", "above"), ("beyond_low", "-16", "below")):
            with self.subTest(case=case):
                code, out, err = run(f"{case}_cold.txt", f"{case}_hot.txt")
                self.assertEqual(code, EXIT_RANGE)
                self.assertNotIn(code, (0, 1, 2))
                self.assertIn(f"trim code          {nearest}  (nearest code, the best lies out of range)", out)
                self.assertIn(f"trim range         FAIL, the best code lies {side} -16 to 15", out)
                self.assertEqual(err, "")

    def test_module_runs(self):
        result = subprocess.run(
            [sys.executable, "-m", "tester", "--typical", str(TYPICAL),
             str(CASES / "nominal_hot.txt"), str(CASES / "nominal_cold.txt")],
            cwd=ROOT, capture_output=True, text=True)
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertIn("tc estimate        10.29 ppm/C", result.stdout)


class TrimBench(unittest.TestCase):
    """Readers and the tester call of benches/trim.py."""

    def table(self, folder, rows):
        path = Path(folder) / "sweep.txt"
        lines = [" ".join(trim_bench.COLUMNS)]
        lines += [" ".join(str(value) for value in row) for row in rows]
        path.write_text("\n".join(lines) + "\n")
        return path

    def test_sweep_table(self):
        rows = [[temp, 1.17, 0.7, 0.66, 1.17, 3e-6] for temp in trim_bench.TEMPS]
        with tempfile.TemporaryDirectory() as folder:
            columns = trim_bench.read_table(self.table(folder, rows))
            self.assertEqual(len(columns["vref"]), 12)
            for label, changed in (("short", rows[:-1]),
                                   ("nan", rows[:5] + [[-15, "nan", 0.7, 0.66, 1.17, 3e-6]] + rows[6:]),
                                   ("garbled", rows[:5] + [[-15, "1.1O", 0.7, 0.66, 1.17, 3e-6]] + rows[6:])):
                with self.subTest(label=label):
                    with self.assertRaises(trim_bench.TrimError):
                        trim_bench.read_table(self.table(folder, changed))
            with self.assertRaises(trim_bench.TrimError):
                trim_bench.read_table(Path(folder) / "no_such.txt")

    def test_box_of_a_bow(self):
        # A parabola peaking at 28 C, between the grid's 20 and 35 C: the
        # box runs from the vertex to the 125 C end
        curvature = 2e-7
        curve = [1.17 - curvature * (temp - 28) ** 2 for temp in trim_bench.TEMPS]
        mean = sum(curve) / len(curve)
        expected = curvature * 97 ** 2 / (mean * 165) * 1e6
        self.assertAlmostEqual(trim_bench.box_ppm(curve), expected, delta=1e-9)
        self.assertAlmostEqual(max(curve), 1.17 - curvature * 7 ** 2, delta=1e-12)
        self.assertEqual(trim_bench.extremes(curve)[1], 1.17)
        for label, changed, factor in (("dip", [2.34 - value for value in curve], 1.0),
                                       ("reversed", curve[::-1], 1.0)):
            with self.subTest(label=label):
                self.assertAlmostEqual(trim_bench.box_ppm(changed) * sum(changed) / sum(curve),
                                       expected * factor, delta=1e-9)
        doubled = [1.17 - 2 * curvature * (temp - 28) ** 2 for temp in trim_bench.TEMPS]
        self.assertAlmostEqual(trim_bench.box_ppm(doubled) * sum(doubled) / sum(curve),
                               2 * expected, delta=1e-9)

    def test_box_of_an_s(self):
        # A cubic with its peak at -8.0 C and its dip at 93.0 C, both off the
        # grid and above the ends, so both are refined; a line keeps its ends
        def cubic(temp):
            return 1.17 + 1e-9 * (temp + 45) * (temp - 42.5) * (temp - 130)
        curve = [cubic(temp) for temp in trim_bench.TEMPS]
        low, high = trim_bench.extremes(curve)
        fine = [cubic(temp / 100) for temp in range(-4000, 12501)]
        # the cubic's third-order term puts the parabola's vertex 0.5 uV past
        # the true extreme, where the samples fall 0.6 uV short of it
        self.assertTrue(max(fine) <= high <= max(fine) + 1e-6, high - max(fine))
        self.assertTrue(min(fine) - 1e-6 <= low <= min(fine), low - min(fine))
        self.assertLess(max(curve), max(fine) - 5e-7)
        self.assertGreater(min(curve), min(fine) + 5e-7)
        line = [1.17 + 1e-5 * temp for temp in trim_bench.TEMPS]
        self.assertEqual(trim_bench.extremes(line), (line[0], line[-1]))
        with self.assertRaises(trim_bench.TrimError):
            trim_bench.box_ppm(line[:2])

    def test_tester_code(self):
        with tempfile.TemporaryDirectory() as folder:
            code, predicted = trim_bench.tester_code(
                [CASES / "trim_down_hot.txt", CASES / "trim_down_cold.txt"], Path(folder), TYPICAL)
            self.assertEqual(code, -8)
            self.assertAlmostEqual(predicted, 10.62, delta=0.01)
            for files in (["beyond_high_cold.txt", "beyond_high_hot.txt"],
                          ["missing_vref.txt", "nominal_hot.txt"]):
                with self.subTest(files=files):
                    with self.assertRaises(trim_bench.TrimError):
                        trim_bench.tester_code([CASES / name for name in files], Path(folder), TYPICAL)

    def test_codes_file(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "codes.csv"
            path.write_text("sample,code,status,predicted_ppm\n1,-6,pass,5.2\n2,,error,\n")
            self.assertEqual(trim_bench.code_of(path, "1"), -6)
            for seed in ("2", "3"):
                with self.assertRaises(trim_bench.TrimError):
                    trim_bench.code_of(path, seed)


class GeneratedTypical(unittest.TestCase):
    """The committed data of the simulated typical die."""

    def setUp(self):
        self.path = ROOT / "tester" / "typical.csv"
        self.typical = procedure.Typical.load(self.path)

    def test_header_names_its_run(self):
        text = self.path.read_text()
        self.assertIn("Generated by tools/tester_constants.py", text)
        self.assertIn("signoff sim tester/sokvar_tester.toml sweep --corner typical", text)

    def test_range_and_ratio(self):
        # The divider of vbg takes about 7 % of Q3's current and Ncorr part of
        # Q2's, so r moves a few percent either side of ln 8 over temperature.
        self.assertEqual((self.typical.temps[0], self.typical.temps[-1]), (-40, 125))
        for ratio in self.typical.ratios:
            self.assertTrue(0.9 * math.log(8) < ratio < 1.1 * math.log(8), ratio)
        self.assertLess(self.typical.ratios[0], self.typical.ratios[-1])

    def test_step(self):
        # The psrr bench's operating point at typical gave 1.1583 V at code
        # -16 and 1.1847 V at code 15, about 0.85 mV a code at 27 C
        self.assertAlmostEqual(self.typical.step_at(27) * 1e3, 0.852, delta=0.03)
        self.assertLess(self.typical.steps[0], self.typical.steps[-1])
        text = self.path.read_text()
        self.assertIn("--at code=-16,15", text)

    def test_own_curve_reads_back(self):
        insertions = []
        for index in (0, -1):
            temp = self.typical.temps[index]
            ptat = procedure.BOLTZMANN_OVER_Q * (temp + procedure.KELVIN) * self.typical.ratios[index]
            insertions.append(procedure.Insertion("own", 0.7, 0.7 - ptat, 0.0,
                                                  self.typical.vrefs[index]))
        result = procedure.estimate(*insertions, self.typical)
        vrefs = self.typical.vrefs
        box = (max(vrefs) - min(vrefs)) / (sum(vrefs) / len(vrefs) * 165) * 1e6
        self.assertAlmostEqual(result.insertions[0].temp_c, -40, delta=1e-6)
        self.assertAlmostEqual(result.tc_ppm, box, delta=1e-6)


if __name__ == "__main__":
    unittest.main()

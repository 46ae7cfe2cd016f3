#!/usr/bin/env python3
# ============================================================================
# test_tester_check.py  Known-answer tests of tools/tester_check.py
# ============================================================================
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))
import tester_check  # noqa: E402
from samples import SampleError  # noqa: E402
from tester.procedure import read_insertion  # noqa: E402

CASES = ROOT / "tests" / "cases" / "tester_check"


class Readings(unittest.TestCase):
    def test_readings_file_reads_back(self):
        with tempfile.TemporaryDirectory() as folder:
            path = tester_check.write_readings(CASES / "readings" / "run.log",
                                               Path(folder) / "die.txt", "sample_3")
            insertion = read_insertion(path)
        self.assertEqual((insertion.vbe, insertion.ve2), (0.7085661, 0.6537561))
        self.assertEqual((insertion.vss, insertion.vref), (3.704967e-09, 1.2483))
        self.assertEqual(insertion.die, "sample_3")

    def test_missing_reading_writes_nothing(self):
        with tempfile.TemporaryDirectory() as folder:
            path = Path(folder) / "die.txt"
            self.assertIsNone(tester_check.write_readings(CASES / "readings_missing" / "run.log",
                                                          path, "sample_3"))
            self.assertFalse(path.exists())

    def test_garbled_reading_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(SampleError):
                tester_check.write_readings(CASES / "readings_garbled" / "run.log",
                                            Path(folder) / "die.txt", "sample_3")

    def test_missing_run_fails(self):
        with self.assertRaises(SampleError):
            tester_check.run_log(CASES, "no_such_run")

    def test_sweep_point(self):
        log = CASES / "sweep" / "run.log"
        self.assertEqual(tester_check.sweep_point(log, -40), (1.245826433, 0.822218, 0.779195))
        self.assertEqual(tester_check.sweep_point(log, 125), (1.24571, 0.5311, 0.45852))
        self.assertIsNone(tester_check.sweep_point(log, 27))

    def test_sweep_box(self):
        vrefs = (1.245826433, 1.24612, 1.24571)
        box = (max(vrefs) - min(vrefs)) / (sum(vrefs) / 3 * 165) * 1e6
        self.assertAlmostEqual(tester_check.sweep_box(CASES / "sweep" / "run.log"), box, places=9)
        self.assertIsNone(tester_check.sweep_box(CASES / "readings" / "run.log"))


class Comparison(unittest.TestCase):
    def test_known_difference(self):
        row = tester_check.compare("typical", 13.0, 12.0)
        self.assertEqual(row, ("typical", 13.0, 12.0, 1.0, ""))

    def test_misses_in_both_directions(self):
        self.assertAlmostEqual(tester_check.compare("a", 14.5, 12.0)[3], 2.5)
        self.assertAlmostEqual(tester_check.compare("b", 12.0, 14.5)[3], -2.5)
        self.assertTrue(tester_check.compare("a", 14.5, 12.0)[4])
        self.assertTrue(tester_check.compare("b", 12.0, 14.5)[4])
        self.assertFalse(tester_check.compare("c", 12.0, 13.9)[4])

    def test_missing_figures_are_misses(self):
        self.assertEqual(tester_check.compare("a", None, 12.0)[4], "no estimate")
        self.assertIn("no box TC", tester_check.compare("a", 12.0, None)[4])

    def test_target(self):
        good = [("c", 1, 1, 0, "")] * 3
        samples = [("s", 1, 1, 0, "")] * 27 + [("s", 1, 5, -4, "off")] * 3
        self.assertEqual(tester_check.verdict(good, samples), (True, 27))
        self.assertEqual(tester_check.verdict(good, samples[1:] + [("s", 1, 5, -4, "off")]), (False, 26))
        self.assertFalse(tester_check.verdict(good[:2] + [("c", 1, 5, -4, "off")], samples)[0])

    def test_same_die(self):
        pairs = {1: ((1.0, 0.8), (1.00001, 0.80002)), 2: ((1.01, 0.7), (1.01002, 0.7))}
        own, other = tester_check.same_die(pairs)
        self.assertAlmostEqual(own, 2e-5, places=12)
        self.assertAlmostEqual(other, 0.1, places=12)

if __name__ == "__main__":
    unittest.main()

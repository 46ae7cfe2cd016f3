#!/usr/bin/env python3
# ============================================================================
# test_samples.py  Known-answer tests of tools/samples.py
# ============================================================================
import contextlib
import io
import sys
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import samples  # noqa: E402

CASES = ROOT / "tests" / "cases" / "samples"


class Samples(unittest.TestCase):
    def test_known(self):
        result = samples.summarise(samples.collect(CASES / "known", "vref_mv"), high=1265)
        self.assertEqual(result["printed"], 4)
        self.assertAlmostEqual(result["mean"], 1255.0, places=9)
        self.assertAlmostEqual(result["sigma"], (500 / 3) ** 0.5, places=9)
        self.assertEqual((result["max"], result["max_sample"]), (1270, 4))
        self.assertEqual((result["min"], result["min_sample"]), (1240, 3))
        self.assertEqual(result["outside"], [4])

    def test_swapped_order(self):
        result = samples.summarise(samples.collect(CASES / "swapped", "vref_mv"), low=1245)
        self.assertEqual((result["max"], result["max_sample"]), (1270, 1))
        self.assertEqual((result["min"], result["min_sample"]), (1240, 2))
        self.assertEqual(result["outside"], [2])

    def test_sample_without_figure(self):
        result = samples.summarise(samples.collect(CASES / "dead", "vref_mv"))
        self.assertEqual(result["samples"], 3)
        self.assertEqual(result["printed"], 2)
        self.assertEqual(result["no_figure"], [2])

    def test_bad_inputs_fail(self):
        for case in ("garbled", "nan", "missing"):
            with self.subTest(case=case):
                with self.assertRaises(samples.SampleError):
                    samples.collect(CASES / case, "vref_mv")

    def test_no_samples_fails(self):
        with self.assertRaises(samples.SampleError):
            samples.collect(CASES, "vref_mv")

    def test_command_exit(self):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(output):
            self.assertEqual(samples.main([str(CASES / "known"), "vref_mv"]), 0)
            self.assertIn("mean         1255", output.getvalue())
            self.assertEqual(samples.main([str(CASES / "garbled"), "vref_mv"]), 1)
        self.assertIn("Error:", output.getvalue())


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
# ============================================================================
# test_crossings_table.py  Known-answer tests of tools/crossings_table.py
# ============================================================================
import contextlib
import io
import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import crossings_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "crossings"


def table(folder):
    out = io.StringIO()
    with contextlib.redirect_stdout(out):
        crossings_table.main(str(folder))
    return [line.split(" | ") for line in out.getvalue().splitlines()]


class Figure(unittest.TestCase):
    def test_ends_of_a_range(self):
        line = "tmux typical: err_mv=0.002..0.02, pm_deg=52..61"
        self.assertEqual(crossings_table.figure(line, "tmux", "err_mv", "high"), "0.02")
        self.assertEqual(crossings_table.figure(line, "tmux", "pm_deg", "low"), "52")

    def test_range_in_either_order(self):
        line = "tmux typical: err_mv=0.02..0.002, pm_deg=61..52"
        self.assertEqual(crossings_table.figure(line, "tmux", "err_mv", "high"), "0.02")
        self.assertEqual(crossings_table.figure(line, "tmux", "pm_deg", "low"), "52")

    def test_single_value_and_other_bench(self):
        text = "wake typical: t_wake_us=5.9\nmacro typical: t_wake_us=1"
        self.assertEqual(crossings_table.figure(text, "wake", "t_wake_us", None), "5.9")
        self.assertEqual(crossings_table.figure(text, "idd", "idd_ua", None), "none")

    def test_worst_over_every_condition_line(self):
        lines = ["ramp_pdlow typical tramp=2u: vref_v=1.17..1.18",
                 "ramp_pdlow typical tramp=3u: vref_v=0.36"]
        for text in ("\n".join(lines), "\n".join(reversed(lines))):
            self.assertEqual(crossings_table.figure(text, "ramp_pdlow", "vref_v", "low"), "0.36")
            self.assertEqual(crossings_table.figure(text, "ramp_pdlow", "vref_v", None), "1.18")

    def test_garbled_value_fails(self):
        with self.assertRaises(ValueError):
            crossings_table.figure("tmux typical: err_mv=0.0x2", "tmux", "err_mv", "high")


class Table(unittest.TestCase):
    def test_known_folder(self):
        rows = table(CASES / "known")
        self.assertEqual(rows[0], ["| Crossing", "tmux err_mv", "stab_core pm_deg |"])
        body = {row[0][2:]: row[1:] for row in rows[2:]}
        self.assertEqual(len(body), 7)
        self.assertEqual(body["slow_cold"], ["0.01", "50 |"])
        self.assertEqual(body["fast_hot_1v62"], ["0.02", "51 |"])
        self.assertEqual(body["ff_rc_high_1v98"], ["0.07", "56 |"])

    def test_bench_missing_at_one_crossing_fails(self):
        with self.assertRaises(FileNotFoundError):
            table(CASES / "missing")

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as folder, self.assertRaises(SystemExit):
            table(folder)


if __name__ == "__main__":
    unittest.main()

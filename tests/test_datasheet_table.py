# ============================================================================
# test_datasheet_table.py  Row ranges of the datasheet table
# ============================================================================
import pathlib
import sys
import unittest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tools"))
import datasheet_table  # noqa: E402

CASES = ROOT / "tests" / "cases" / "datasheet"


class RangesTest(unittest.TestCase):
    def check_known(self, name):
        table = datasheet_table.ranges(datasheet_table.read_values(CASES / name))
        self.assertEqual(table["tc"][:4], (3.25, 12.5, 14.5, "ppm/C"))
        self.assertEqual(table["psrr_ends"][:3], (-60.0, None, 55.0))

    def test_known(self):
        self.check_known("known.csv")

    def test_reversed_order(self):
        self.check_known("reversed.csv")

    def test_garbled_value(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(CASES / "garbled.csv")

    def test_missing_column(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(CASES / "no_unit.csv")

    def test_empty(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(CASES / "empty.csv")

    def test_missing_file(self):
        with self.assertRaises(datasheet_table.TableError):
            datasheet_table.read_values(CASES / "absent.csv")

    def test_command_fails_on_garbled(self):
        self.assertEqual(datasheet_table.main(["x", str(CASES / "garbled.csv")]), 1)


if __name__ == "__main__":
    unittest.main()

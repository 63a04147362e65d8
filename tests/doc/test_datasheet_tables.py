# ==============================================================================
# test_datasheet_tables.py : figures and limits of the datasheet table
# ==============================================================================

import sys
import tempfile
import unittest
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent.parent
sys.path.insert(0, str(ROOT / "scripts"))

import datasheet_tables as tables


class Figures(unittest.TestCase):

    def test_worst_of_a_lower_limit_in_both_orders(self):
        row = {"name": "population_vpgm", "min": 6.8}
        self.assertEqual(tables.worst(row, [6.95, 6.89, 6.92]), 6.89)
        self.assertEqual(tables.worst(row, [6.92, 6.89, 6.95][::-1]), 6.89)

    def test_worst_of_an_upper_limit_in_both_orders(self):
        row = {"name": "ripple", "max": 200}
        self.assertEqual(tables.worst(row, [99.7, 142.9]), 142.9)
        self.assertEqual(tables.worst(row, [142.9, 99.7]), 142.9)

    def test_two_sided_limit_gives_the_range(self):
        row = {"name": "replica_current", "min": 110, "max": 140}
        self.assertEqual(tables.figure_text(row, [123.0, 111.7, 138.1]), "111.7 to 138.1")

    def test_limit_text(self):
        self.assertEqual(tables.limit_text({"name": "a", "max": 5, "unit": "us"}), "at most 5 us")
        self.assertEqual(tables.limit_text({"name": "b", "min": 6.8, "max": 7.2, "unit": "V"}),
                         "6.8 to 7.2 V")
        with self.assertRaises(tables.TableError):
            tables.limit_text({"name": "c"})


class Values(unittest.TestCase):

    def write(self, text):
        handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
        handle.write(text)
        handle.close()
        return Path(handle.name)

    def test_values_by_corner(self):
        path = self.write("row,where,value,unit,netlist\n"
                          "ripple,tt,99.7,mV,layout\nripple,fast_hot,142.9,mV,layout\n")
        values, netlists = tables.load_values(path)
        self.assertEqual(values["ripple"]["fast_hot"], [142.9])
        self.assertEqual(netlists["ripple"], {"layout"})

    def test_sample_statistic_keeps_its_corner(self):
        path = self.write("row,where,value,unit,netlist\n"
                          'comparator_offset,"slow_cold, sigma of 30 samples",2.95,mV,schematic\n')
        values, _ = tables.load_values(path)
        self.assertEqual(values["comparator_offset"]["slow_cold"], [2.95])

    def test_garbled_value_raises(self):
        path = self.write("row,where,value,unit,netlist\nripple,tt,ninety,mV,layout\n")
        with self.assertRaises(tables.TableError):
            tables.load_values(path)

    def test_missing_columns_raise(self):
        with self.assertRaises(tables.TableError):
            tables.load_values(self.write("name,number\nripple,99.7\n"))

    def test_missing_file_raises(self):
        with self.assertRaises(tables.TableError):
            tables.load_values(Path("/nonexistent/values.csv"))


if __name__ == "__main__":
    unittest.main()

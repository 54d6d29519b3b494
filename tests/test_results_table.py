import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import results_table  # noqa: E402

ROWS = [
    {"name": "read_access", "figure": "macro.t_read_ns", "max": 6, "unit": "ns"},
    {"name": "bitline_split", "figure": "macro.split_mv", "min": 100, "unit": "mV"},
    {"name": "margin_offset", "figure": "margin.offset_mv", "min": 60, "max": 90, "unit": "mV"},
    {"name": "supply_current", "figure": "power.i_avg_ua", "max": 250, "unit": "uA", "corners": ["tt"]},
]
CORNERS = ["tt", "ss_cold"]


def write_csv(lines):
    handle = tempfile.NamedTemporaryFile("w", suffix=".csv", delete=False)
    handle.write("row,where,value,unit,netlist\n" + "".join(line + "\n" for line in lines))
    handle.close()
    return handle.name


class ResultsTableTest(unittest.TestCase):
    def run_table(self, lines):
        path = write_csv(lines)
        try:
            return results_table.table(ROWS, CORNERS, results_table.values(path))
        finally:
            os.remove(path)

    def test_known_answer(self):
        table = self.run_table([
            "read_access,tt,2.1,ns,schematic", "read_access,ss_cold,3.1,ns,schematic",
            "bitline_split,tt,386,mV,schematic", "bitline_split,ss_cold,294,mV,schematic",
            "margin_offset,tt,79.2,mV,schematic", "margin_offset,ss_cold,77.6,mV,schematic",
            "supply_current,tt,258.1,uA,schematic"])
        self.assertEqual(table[2], "| read_access | <= 6 | ns | 2.1 | 3.1 | schematic |  |")
        self.assertEqual(table[3], "| bitline_split | >= 100 | mV | 386 | 294 | schematic |  |")
        self.assertEqual(table[5], "| supply_current | <= 250 | uA | 258.1 |  | schematic |  |")

    def test_extracted_bench_is_marked(self):
        path = write_csv(["read_access,tt,2.1,ns,schematic", "margin_offset,tt,79.2,mV,schematic"])
        try:
            table = results_table.table(ROWS, CORNERS, results_table.values(path), {"macro"})
        finally:
            os.remove(path)
        self.assertTrue(table[2].endswith("| schematic | extracted |"))
        self.assertTrue(table[4].endswith("| schematic |  |"))

    def test_config_names_the_benches_that_place_the_column(self):
        root = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
        benches = results_table.extracted_benches(os.path.join(root, "signoff", "ardpairsram.toml"))
        self.assertIn("macro", benches)  # through spice/array.spice
        self.assertIn("margin", benches)  # its own instance, on a continued card

    def test_worst_of_samples_in_either_order(self):
        for order in ((2.0, 2.5), (2.5, 2.0)):
            table = self.run_table([f"read_access,tt,{order[0]},ns,schematic", f"read_access,tt,{order[1]},ns,schematic"])
            self.assertIn("| 2.5 |", table[2])
        for order in ((120, 101), (101, 120)):
            table = self.run_table([f"bitline_split,tt,{order[0]},mV,schematic", f"bitline_split,tt,{order[1]},mV,schematic"])
            self.assertIn("| 101 |", table[3])

    def test_both_bounds_give_the_range(self):
        table = self.run_table(["margin_offset,tt,79.2,mV,schematic", "margin_offset,tt,61.5,mV,schematic"])
        self.assertIn("| 61.5 to 79.2 |", table[4])

    def test_missing_corner_says_so(self):
        table = self.run_table(["read_access,tt,2.1,ns,schematic"])
        self.assertIn("| 2.1 | no value |", table[2])

    def test_garbled_value_fails(self):
        path = write_csv(["read_access,tt,fast,ns,schematic"])
        try:
            with self.assertRaises(results_table.TableError):
                results_table.values(path)
        finally:
            os.remove(path)

    def test_empty_file_fails(self):
        path = write_csv([])
        try:
            with self.assertRaises(results_table.TableError):
                results_table.values(path)
        finally:
            os.remove(path)


if __name__ == "__main__":
    unittest.main()

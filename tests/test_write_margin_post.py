import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import records  # noqa: E402
import write_margin_post  # noqa: E402


def found(case):
    return records.read_log(os.path.join(HERE, "cases", case))


class WriteMarginPostTest(unittest.TestCase):
    def test_clean_writes(self):
        figures = write_margin_post.compute(found("write_margin_written.log"))
        self.assertEqual(figures["errors"], 0)
        self.assertAlmostEqual(figures["wordline_ns"], 3.7, places=6)

    def test_missed_write_upset_and_weak_cell_all_count(self):
        figures = write_margin_post.compute(found("write_margin_failed.log"))
        self.assertEqual(figures["errors"], 3)

    def test_shortest_pulse_in_either_order(self):
        early = found("write_margin_written.log")
        early["wl0_fall"] = early["wl0_rise"] + 1.5e-9
        self.assertAlmostEqual(write_margin_post.compute(early)["wordline_ns"], 1.5, places=6)
        late = found("write_margin_written.log")
        late["wl13_fall"] = late["wl13_rise"] + 1.5e-9
        self.assertAlmostEqual(write_margin_post.compute(late)["wordline_ns"], 1.5, places=6)

    def test_inverted_pulse_fails(self):
        inverted = found("write_margin_written.log")
        inverted["wl9_rise"], inverted["wl9_fall"] = inverted["wl9_fall"], inverted["wl9_rise"]
        with self.assertRaises(records.RecordError):
            write_margin_post.compute(inverted)

    def test_wrong_starting_data_fails(self):
        swapped = found("write_margin_written.log")
        swapped["start_p2c1"] = -swapped["start_p2c1"]
        with self.assertRaises(records.RecordError):
            write_margin_post.compute(swapped)

    def test_missing_cell_fails(self):
        with self.assertRaises(records.RecordError):
            write_margin_post.compute(found("write_margin_missing_cell.log"))

    def test_garbled_pulse_fails(self):
        with self.assertRaises(records.RecordError):
            found("write_margin_garbled_pulse.log")

    def test_main_reports_failure(self):
        stderr = sys.stderr
        sys.stderr = io.StringIO()
        try:
            path = os.path.join(HERE, "cases", "write_margin_missing_cell.log")
            self.assertEqual(records.main(write_margin_post.compute, [path]), 1)
        finally:
            sys.stderr = stderr


if __name__ == "__main__":
    unittest.main()

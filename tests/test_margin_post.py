import io
import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import margin_post  # noqa: E402
import records  # noqa: E402


def figures(case):
    return margin_post.compute(records.read_log(os.path.join(HERE, "cases", case)))


class MarginPostTest(unittest.TestCase):
    def test_offset_is_on_minus_off(self):
        found = figures("margin_typical.log")
        self.assertAlmostEqual(found["offset_mv"], 76.0, places=6)
        self.assertAlmostEqual(found["trip_mv"], 2.0, places=6)

    def test_negative_trip_keeps_its_sign(self):
        found = figures("margin_negative_trip.log")
        self.assertAlmostEqual(found["offset_mv"], 75.0, places=6)
        self.assertAlmostEqual(found["trip_mv"], -4.0, places=6)

    def test_trip_at_the_end_of_the_range_fails(self):
        with self.assertRaises(records.RecordError):
            figures("margin_trip_beyond_range.log")

    def test_missing_split_fails(self):
        with self.assertRaises(records.RecordError):
            figures("margin_missing_split.log")

    def test_garbled_split_fails(self):
        with self.assertRaises(records.RecordError):
            figures("margin_garbled_split.log")

    def test_header_left_off_fails(self):
        found = records.read_log(os.path.join(HERE, "cases", "margin_typical.log"))
        found["vddp_on"] = 0.02
        with self.assertRaises(records.RecordError):
            margin_post.compute(found)

    def test_main_reports_failure(self):
        stderr = sys.stderr
        sys.stderr = io.StringIO()
        try:
            path = os.path.join(HERE, "cases", "margin_missing_split.log")
            self.assertEqual(records.main(margin_post.compute, [path]), 1)
        finally:
            sys.stderr = stderr


if __name__ == "__main__":
    unittest.main()

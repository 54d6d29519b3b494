import io
import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import records  # noqa: E402


class ParseTest(unittest.TestCase):
    def test_reads_values_and_skips_other_lines(self):
        found = records.parse(["tw = 1e-9", "rec t_a 1.5e-09", "  rec split_c3 0.125  "])
        self.assertEqual(found, {"t_a": 1.5e-09, "split_c3": 0.125})

    def test_sentinel_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse(["rec t_a 1.000000e+99"])

    def test_garbled_value_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse(["rec t_a 1.5e-0x"])

    def test_broken_line_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse(["rec t_a"])

    def test_repeated_name_fails(self):
        with self.assertRaises(records.RecordError):
            records.parse(["rec t_a 1", "rec t_a 2"])

    def test_missing_name_fails(self):
        with self.assertRaises(records.RecordError):
            records.need({"t_a": 1.0}, "t_b")

    def test_main_fails_without_log(self):
        stderr = sys.stderr
        sys.stderr = io.StringIO()
        try:
            self.assertEqual(records.main(lambda found: {}, ["/nonexistent/run.log"]), 1)
        finally:
            sys.stderr = stderr


if __name__ == "__main__":
    unittest.main()

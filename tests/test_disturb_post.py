import os
import sys
import unittest

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import disturb_post  # noqa: E402
import records  # noqa: E402


def figures(case):
    return disturb_post.compute(records.read_log(os.path.join(HERE, "cases", case)))


class DisturbPostTest(unittest.TestCase):
    def test_ratio_is_dependable_over_normal(self):
        found = figures("disturb_held.log")
        self.assertAlmostEqual(found["ratio"], 0.6, places=9)
        self.assertEqual(found["upsets"], 0)

    def test_flips_both_ways_and_a_collapse_count(self):
        found = figures("disturb_upsets.log")
        self.assertEqual(found["upsets"], 3)
        self.assertAlmostEqual(found["ratio"], 0.6, places=9)

    def test_missing_cell_fails(self):
        with self.assertRaises(records.RecordError):
            figures("disturb_missing_cell.log")

    def test_garbled_peak_fails(self):
        with self.assertRaises(records.RecordError):
            figures("disturb_garbled_peak.log")


if __name__ == "__main__":
    unittest.main()

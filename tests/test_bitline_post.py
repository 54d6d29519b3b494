import os
import sys
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import bitline_post  # noqa: E402
import records  # noqa: E402

CASE = os.path.join(HERE, "cases", "bitline_known.log")


def known():
    return records.read_log(CASE)


class BitlinePostTest(unittest.TestCase):
    def test_known_answer(self):
        figures = bitline_post.compute(known())
        self.assertAlmostEqual(figures["t_normal_ns"], 0.100)
        self.assertAlmostEqual(figures["t_fast_ns"], 0.060)
        self.assertAlmostEqual(figures["ratio"], 0.6)
        self.assertAlmostEqual(figures["edge_ps"], 35.0)
        self.assertAlmostEqual(figures["skew_ps"], 4.0)
        self.assertAlmostEqual(figures["t_wlen_wl_ns"], 0.350)
        self.assertAlmostEqual(figures["t_wlen_off_ns"], 0.400)

    def test_word_line_before_wlen_fails(self):
        found = known()
        found["wlen_fall_ps"] = 2300
        with self.assertRaises(records.RecordError):
            bitline_post.compute(found)

    def test_fast_read_timed_from_the_earlier_word_line(self):
        found = known()
        found["wl_even_ps"], found["wl_odd_ps"] = found["wl_odd_ps"], found["wl_even_ps"]
        figures = bitline_post.compute(found)
        self.assertAlmostEqual(figures["t_fast_ns"], 0.060)
        self.assertAlmostEqual(figures["skew_ps"], 4.0)

    def test_edge_is_the_slowest_of_three(self):
        found = known()
        found["rise90_even_ps"] = 4430
        self.assertAlmostEqual(bitline_post.compute(found)["edge_ps"], 50.0)
        found = known()
        found["rise90_normal_ps"] = 1240
        self.assertAlmostEqual(bitline_post.compute(found)["edge_ps"], 60.0)

    def test_swapped_edge_fails(self):
        found = known()
        found["rise10_odd_ps"], found["rise90_odd_ps"] = found["rise90_odd_ps"], found["rise10_odd_ps"]
        with self.assertRaises(records.RecordError):
            bitline_post.compute(found)

    def test_split_before_word_line_fails(self):
        found = known()
        found["split_normal_ps"] = 1150
        with self.assertRaises(records.RecordError):
            bitline_post.compute(found)

    def test_unequal_bitlines_before_fast_read_fail(self):
        found = known()
        found["residue_mv"] = -20
        with self.assertRaises(records.RecordError):
            bitline_post.compute(found)

    def test_missing_record_fails(self):
        found = known()
        del found["split_fast_ps"]
        with self.assertRaises(records.RecordError):
            bitline_post.compute(found)

    def test_garbled_record_fails(self):
        with open(CASE) as handle:
            lines = [line.replace("rec wl_odd_ps 4404", "rec wl_odd_ps 44o4") for line in handle]
        with self.assertRaises(records.RecordError):
            records.parse(lines)

    def test_unmeasured_record_fails(self):
        with open(CASE) as handle:
            lines = [line.replace("rec split_fast_ps 4460", "rec split_fast_ps 1E+111") for line in handle]
        with self.assertRaises(records.RecordError):
            records.parse(lines)


if __name__ == "__main__":
    unittest.main()

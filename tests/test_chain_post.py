import os
import sys
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import chain_post  # noqa: E402
import records  # noqa: E402

CASE = os.path.join(HERE, "cases", "chain_known.log")


def known():
    return records.read_log(CASE)


class ChainPostTest(unittest.TestCase):
    def test_known_answer(self):
        figures = chain_post.compute(known())
        self.assertEqual(figures["split_c0_mv"], 40)
        self.assertEqual(figures["split_c7_mv"], 810)
        self.assertEqual(figures["step_min_mv"], 100)
        self.assertEqual(figures["step_max_mv"], 120)
        self.assertEqual(figures["wl_at_sae_mv"], 5)

    def test_worst_steps_in_either_order(self):
        found = known()
        # smallest step first, largest last
        for code, split in enumerate([40, 110, 230, 350, 470, 590, 710, 850]):
            found[f"split_c{code}_mv"] = split
        figures = chain_post.compute(found)
        self.assertEqual(figures["step_min_mv"], 70)
        self.assertEqual(figures["step_max_mv"], 140)
        # largest step first, smallest last
        for code, split in enumerate([40, 180, 300, 420, 540, 660, 780, 850]):
            found[f"split_c{code}_mv"] = split
        figures = chain_post.compute(found)
        self.assertEqual(figures["step_min_mv"], 70)
        self.assertEqual(figures["step_max_mv"], 140)

    def test_highest_word_line_in_either_order(self):
        found = known()
        found["wl_c0_mv"] = 300
        self.assertEqual(chain_post.compute(found)["wl_at_sae_mv"], 300)
        found["wl_c0_mv"] = 2
        found["wl_c7_mv"] = 300
        self.assertEqual(chain_post.compute(found)["wl_at_sae_mv"], 300)

    def test_falling_split_gives_a_negative_step(self):
        found = known()
        found["split_c4_mv"] = 300
        self.assertEqual(chain_post.compute(found)["step_min_mv"], -70)

    def test_missing_code_fails(self):
        found = known()
        del found["split_c5_mv"]
        with self.assertRaises(records.RecordError):
            chain_post.compute(found)

    def test_garbled_record_fails(self):
        with open(CASE) as handle:
            lines = [line.replace("rec split_c3_mv 370", "rec split_c3_mv 37O") for line in handle]
        with self.assertRaises(records.RecordError):
            records.parse(lines)

    def test_unmeasured_record_fails(self):
        with open(CASE) as handle:
            lines = [line.replace("rec wl_c2_mv 1", "rec wl_c2_mv 1E+102") for line in handle]
        with self.assertRaises(records.RecordError):
            records.parse(lines)


if __name__ == "__main__":
    unittest.main()

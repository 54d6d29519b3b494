import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import cell_state  # noqa: E402
import records  # noqa: E402
import retention_post  # noqa: E402


def log(current=-2.5e-6, flips=()):
    lines = [f"rec i_macro {current}", "rec v_supply 1.98"]
    for row in range(16):
        for column in range(16):
            high = cell_state.stored("opposite", column, row) != ((row, column) in flips)
            lines.append(f"rec cell_p{row // 2}r{row % 2}_c{column} {1.98 if high else 0.001}")
    return lines


class RetentionTest(unittest.TestCase):
    def test_known_answer(self):
        figures = retention_post.compute(records.parse(log()))
        self.assertAlmostEqual(figures["i_pd_ua"], 2.5, places=9)
        self.assertEqual(figures["retention_upsets"], 0)

    def test_pattern_is_opposite_in_every_pair(self):
        for row in range(0, 16, 2):
            for column in range(16):
                self.assertNotEqual(cell_state.stored("opposite", column, row),
                                    cell_state.stored("opposite", column, row + 1))

    def test_upsets_counted(self):
        self.assertEqual(retention_post.compute(records.parse(log(flips=[(0, 0), (15, 15)])))["retention_upsets"], 2)

    def test_missing_cell_fails(self):
        lines = [line for line in log() if not line.startswith("rec cell_p3r1_c3 ")]
        with self.assertRaises(records.RecordError):
            retention_post.compute(records.parse(lines))

    def test_reversed_current_fails(self):
        with self.assertRaises(records.RecordError):
            retention_post.compute(records.parse(log(current=2.5e-6)))


if __name__ == "__main__":
    unittest.main()

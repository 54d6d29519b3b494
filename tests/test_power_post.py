import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import power_post  # noqa: E402
import records  # noqa: E402


def log(current=-115e-6, supply=1.8, flip=None):
    lines = [f"rec i_macro {current}", f"rec v_supply {supply}"]
    for row in range(10):
        word = power_post.expected(row)
        for bit in range(16):
            high = bool(word >> bit & 1) != (flip == (row, bit))
            lines.append(f"rec q_r{row}_b{bit} {supply if high else 0.0}")
    return lines


class PowerTest(unittest.TestCase):
    def test_known_answer(self):
        figures = power_post.compute(records.parse(log()))
        self.assertAlmostEqual(figures["i_avg_ua"], 115.0, places=6)
        self.assertEqual(figures["read_errors"], 0)

    def test_one_wrong_bit(self):
        self.assertEqual(power_post.compute(records.parse(log(flip=(3, 7))))["read_errors"], 1)

    def test_reversed_current_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(current=115e-6)))

    def test_missing_bit_fails(self):
        lines = [line for line in log() if not line.startswith("rec q_r9_b15 ")]
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(lines))

    def test_garbled_current_fails(self):
        lines = ["rec i_macro -1.15e-0.4"] + log()[1:]
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(lines))


if __name__ == "__main__":
    unittest.main()

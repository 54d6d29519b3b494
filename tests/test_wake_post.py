import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import records  # noqa: E402
import wake_post  # noqa: E402


def log(crossings, supply=1.8, flip=None):
    lines = [f"rec v_supply {supply}", "rec t_pd 10.4e-9", "rec t_edge1 30.1e-9", "rec t_edge2 50.1e-9"]
    for bit in range(16):
        lines.append(f"rec t_q_b{bit} {crossings.get(bit, -1)}")
    for edge, word in wake_post.EXPECTED.items():
        for bit in range(16):
            high = bool(word >> bit & 1) != (flip == (edge, bit))
            lines.append(f"rec q_e{edge}_b{bit} {supply if high else 0}")
    return lines


class WakeTest(unittest.TestCase):
    def test_known_answer_takes_the_last_bit(self):
        figures = wake_post.compute(records.parse(log({2: 32.4e-9, 5: 33.9e-9})))
        self.assertAlmostEqual(figures["t_wake_ns"], 23.5, places=6)
        self.assertEqual(figures["wake_errors"], 0)

    def test_worst_bit_in_either_order(self):
        early_first = wake_post.compute(records.parse(log({1: 31.0e-9, 9: 34.0e-9})))
        late_first = wake_post.compute(records.parse(log({1: 34.0e-9, 9: 31.0e-9})))
        self.assertAlmostEqual(early_first["t_wake_ns"], late_first["t_wake_ns"], places=9)
        self.assertAlmostEqual(early_first["t_wake_ns"], 23.6, places=6)

    def test_wrong_first_read_fails_the_row(self):
        figures = wake_post.compute(records.parse(log({2: 32e-9}, flip=(1, 4))))
        self.assertEqual(figures["wake_errors"], 1)
        self.assertGreater(figures["t_wake_ns"], 30)

    def test_later_error_counted(self):
        self.assertEqual(wake_post.compute(records.parse(log({2: 32e-9}, flip=(4, 0))))["later_errors"], 1)

    def test_bits_that_came_up_right_are_not_the_read(self):
        figures = wake_post.compute(records.parse(log({2: 13.8e-9, 5: 33.0e-9})))
        self.assertAlmostEqual(figures["t_wake_ns"], 22.6, places=6)

    def test_read_that_changes_no_bit_fails(self):
        with self.assertRaises(records.RecordError):
            wake_post.compute(records.parse(log({1: 13.8e-9, 3: 13.8e-9})))
        with self.assertRaises(records.RecordError):
            wake_post.compute(records.parse(log({})))

    def test_crossing_outside_window_fails(self):
        with self.assertRaises(records.RecordError):
            wake_post.compute(records.parse(log({3: 60e-9})))

    def test_missing_sample_fails(self):
        lines = [line for line in log({2: 32e-9}) if not line.startswith("rec q_e5_b3 ")]
        with self.assertRaises(records.RecordError):
            wake_post.compute(records.parse(lines))


if __name__ == "__main__":
    unittest.main()

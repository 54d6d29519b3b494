import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import power_post  # noqa: E402
import records  # noqa: E402


def log(rows=-115e-6, walk=-120e-6, code7=-130e-6, busy=-118e-6, supply=1.8, flip=None, status=None, stopped=1):
    lines = [f"rec i_macro_p0 {rows}", f"rec i_macro_p1 {walk}", f"rec i_macro_p2 {code7}",
             f"rec i_macro_p3 {busy}",
             f"rec v_supply {supply}", f"rec stopped {stopped}"]
    bits = {"done": 1, "fail": 0, "fuse2": 0, "fuse1": 1, "fuse0": 1}
    bits.update(status or {})
    lines += [f"rec {name} {value * supply}" for name, value in bits.items()]
    for pair in range(power_post.PAIRS):
        word = power_post.expected(pair)
        for bit in range(16):
            high = bool(word >> bit & 1) != (flip == (pair, bit))
            lines.append(f"rec q_k{pair}_b{bit} {supply if high else 0.0}")
    return lines


class PowerTest(unittest.TestCase):
    def test_known_answer(self):
        figures = power_post.compute(records.parse(log()))
        self.assertAlmostEqual(figures["i_rows_ua"], 115.0, places=6)
        self.assertAlmostEqual(figures["i_walk_ua"], 120.0, places=6)
        self.assertAlmostEqual(figures["i_busy_ua"], 118.0, places=6)
        self.assertAlmostEqual(figures["i_avg_ua"], 120.0, places=6)
        self.assertAlmostEqual(figures["i_code7_ua"], 130.0, places=6)
        self.assertEqual(figures["code"], 3)
        self.assertEqual(figures["read_errors"], 0)

    def test_phases_not_swapped(self):
        figures = power_post.compute(records.parse(log(rows=-130e-6, walk=-125e-6, code7=-115e-6, busy=-110e-6)))
        self.assertAlmostEqual(figures["i_rows_ua"], 130.0, places=6)
        self.assertAlmostEqual(figures["i_walk_ua"], 125.0, places=6)
        self.assertAlmostEqual(figures["i_code7_ua"], 115.0, places=6)
        self.assertAlmostEqual(figures["i_busy_ua"], 110.0, places=6)

    def test_worse_sequence_is_the_row(self):
        self.assertAlmostEqual(power_post.compute(records.parse(log(rows=-140e-6)))["i_avg_ua"], 140.0, places=6)
        self.assertAlmostEqual(power_post.compute(records.parse(log(walk=-150e-6)))["i_avg_ua"], 150.0, places=6)
        self.assertAlmostEqual(power_post.compute(records.parse(log(busy=-160e-6)))["i_avg_ua"], 160.0, places=6)

    def test_code7_is_not_the_row(self):
        self.assertAlmostEqual(power_post.compute(records.parse(log(code7=-200e-6)))["i_avg_ua"], 120.0, places=6)

    def test_every_read_flips_q(self):
        for pair in range(1, power_post.PAIRS):
            self.assertEqual(power_post.expected(pair) ^ power_post.expected(pair - 1), 0xFFFF)
        self.assertEqual(power_post.expected(0), 0xAAAA)

    def test_one_wrong_bit_in_each_phase(self):
        for pair in (3, 11, 19, 25):
            self.assertEqual(power_post.compute(records.parse(log(flip=(pair, 7))))["read_errors"], 1)

    def test_reversed_current_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(walk=120e-6)))
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(busy=118e-6)))

    def test_failed_search_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(status={"fail": 1})))

    def test_unfinished_schedule_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(stopped=0)))

    def test_missing_bit_fails(self):
        lines = [line for line in log() if not line.startswith("rec q_k27_b15 ")]
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(lines))

    def test_garbled_current_fails(self):
        lines = ["rec i_macro_p0 -1.15e-0.4"] + log()[1:]
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(lines))


if __name__ == "__main__":
    unittest.main()

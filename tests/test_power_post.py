import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import power_post  # noqa: E402
import records  # noqa: E402


def log(searched=-115e-6, code7=-130e-6, supply=1.8, flip=None, status=None, stopped=1):
    lines = [f"rec i_macro_p0 {searched}", f"rec i_macro_p1 {code7}", f"rec v_supply {supply}", f"rec stopped {stopped}"]
    bits = {"done": 1, "fail": 0, "fuse2": 0, "fuse1": 1, "fuse0": 1}
    bits.update(status or {})
    lines += [f"rec {name} {value * supply}" for name, value in bits.items()]
    for phase in (0, 1):
        for row in range(power_post.READS):
            word = power_post.expected(phase, row)
            for bit in range(16):
                high = bool(word >> bit & 1) != (flip == (phase, row, bit))
                lines.append(f"rec q_p{phase}_r{row}_b{bit} {supply if high else 0.0}")
    return lines


class PowerTest(unittest.TestCase):
    def test_known_answer(self):
        figures = power_post.compute(records.parse(log()))
        self.assertAlmostEqual(figures["i_avg_ua"], 115.0, places=6)
        self.assertAlmostEqual(figures["i_code7_ua"], 130.0, places=6)
        self.assertEqual(figures["code"], 3)
        self.assertEqual(figures["read_errors"], 0)

    def test_phases_not_swapped(self):
        figures = power_post.compute(records.parse(log(searched=-130e-6, code7=-115e-6)))
        self.assertAlmostEqual(figures["i_avg_ua"], 130.0, places=6)
        self.assertAlmostEqual(figures["i_code7_ua"], 115.0, places=6)

    def test_second_phase_reads_the_inverse(self):
        self.assertEqual(power_post.expected(1, 0), 0xAAAA)
        self.assertEqual(power_post.expected(0, 1), 0xAAAA)

    def test_one_wrong_bit_in_either_phase(self):
        self.assertEqual(power_post.compute(records.parse(log(flip=(0, 3, 7))))["read_errors"], 1)
        self.assertEqual(power_post.compute(records.parse(log(flip=(1, 3, 0))))["read_errors"], 1)

    def test_reversed_current_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(searched=115e-6)))

    def test_failed_search_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(status={"fail": 1})))

    def test_unfinished_schedule_fails(self):
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(log(stopped=0)))

    def test_missing_bit_fails(self):
        lines = [line for line in log() if not line.startswith("rec q_p1_r3_b15 ")]
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(lines))

    def test_garbled_current_fails(self):
        lines = ["rec i_macro_p0 -1.15e-0.4"] + log()[1:]
        with self.assertRaises(records.RecordError):
            power_post.compute(records.parse(lines))


if __name__ == "__main__":
    unittest.main()

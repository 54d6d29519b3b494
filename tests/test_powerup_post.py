import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import powerup_post  # noqa: E402
import records  # noqa: E402


def log(flips=()):
    lines = []
    for state in (0, 1):
        lines.append(f"rec v_supply_s{state} 1.62")
        lines.append(f"rec vddp_start_s{state} {1.62 if state == 0 else 0.0}")
        for bit in range(16):
            high = bool(powerup_post.WRITTEN >> bit & 1) != ((state, bit) in flips)
            lines.append(f"rec q_s{state}_b{bit} {1.62 if high else 0.0}")
    return lines


class PowerupTest(unittest.TestCase):
    def test_known_answer(self):
        self.assertEqual(powerup_post.compute(records.parse(log()))["errors"], 0)

    def test_errors_in_both_states_add(self):
        self.assertEqual(powerup_post.compute(records.parse(log(flips=[(0, 3), (1, 3), (1, 8)])))["errors"], 3)

    def test_state_not_applied_fails(self):
        lines = [line.replace("rec vddp_start_s1 0.0", "rec vddp_start_s1 1.62") for line in log()]
        with self.assertRaises(records.RecordError):
            powerup_post.compute(records.parse(lines))

    def test_missing_state_fails(self):
        lines = [line for line in log() if "_s1_" not in line]
        with self.assertRaises(records.RecordError):
            powerup_post.compute(records.parse(lines))


if __name__ == "__main__":
    unittest.main()

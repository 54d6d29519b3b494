import os
import sys
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(__file__), "..", "bench"))
import macro_post  # noqa: E402
import records  # noqa: E402


def log(good=24, code=3, delays=None, splits=None, supply=1.8, status=None, selects=None, stopped=1):
    delays = delays or {}
    splits = splits or {}
    lines = [f"rec v_supply {supply}", f"rec stopped {stopped}", "rec t_wl8_rise 700.4e-9"]
    settled = {"even1": 700.1e-9, "odd1": 700.12e-9, "pair4": 700.05e-9}
    settled.update(selects or {})
    lines += [f"rec t_{line}_settled {value}" for line, value in settled.items()]
    bits = {"done": 1, "fail": 0}
    bits.update({f"good{b}": good >> b & 1 for b in range(5)})
    bits.update({f"fuse{b}": code >> b & 1 for b in range(3)})
    bits.update(status or {})
    lines += [f"rec {name} {value * supply}" for name, value in bits.items()]
    for step, word in macro_post.NORMAL_READS.items():
        start = 10e-9 + 20e-9 * (12 + step)
        lines.append(f"rec t_edge_s{step} {start}")
        lines.append(f"rec t_sae_s{step} {start + 1.2e-9}")
        for bit in range(16):
            lines.append(f"rec t_q_s{step}_b{bit} {start + delays.get((step, bit), 2.0e-9)}")
            split = splits.get((step, bit), 0.2)
            one = bool(word >> bit & 1)
            bitline, complement = (1.8, 1.8 - split) if one else (1.8 - split, 1.8)
            lines.append(f"rec bl_s{step}_c{bit} {bitline}")
            lines.append(f"rec blb_s{step}_c{bit} {complement}")
    return lines


class MacroTest(unittest.TestCase):
    def test_known_answer(self):
        figures = macro_post.compute(records.parse(log(delays={(7, 5): 2.6e-9}, splits={(14, 2): 0.15})))
        self.assertEqual(figures["good_reads"], 24)
        self.assertEqual(figures["code"], 3)
        self.assertAlmostEqual(figures["t_read_ns"], 2.6, places=6)
        self.assertAlmostEqual(figures["split_mv"], 150.0, places=6)

    def test_select_margin_from_the_last_line(self):
        self.assertAlmostEqual(macro_post.compute(records.parse(log()))["select_margin_ps"], 280.0, places=3)
        later = macro_post.compute(records.parse(log(selects={"pair4": 700.3e-9})))
        self.assertAlmostEqual(later["select_margin_ps"], 100.0, places=3)

    def test_select_after_the_word_line_is_negative(self):
        late = macro_post.compute(records.parse(log(selects={"even1": 700.5e-9})))
        self.assertAlmostEqual(late["select_margin_ps"], -100.0, places=3)

    def test_worst_read_in_either_order(self):
        one = macro_post.compute(records.parse(log(delays={(5, 0): 3.1e-9, (15, 15): 2.4e-9})))
        other = macro_post.compute(records.parse(log(delays={(5, 0): 2.4e-9, (15, 15): 3.1e-9})))
        self.assertAlmostEqual(one["t_read_ns"], 3.1, places=6)
        self.assertAlmostEqual(other["t_read_ns"], 3.1, places=6)

    def test_least_split_in_either_order(self):
        one = macro_post.compute(records.parse(log(splits={(5, 1): 0.09, (15, 3): 0.12})))
        other = macro_post.compute(records.parse(log(splits={(5, 1): 0.12, (15, 3): 0.09})))
        self.assertAlmostEqual(one["split_mv"], 90.0, places=6)
        self.assertAlmostEqual(other["split_mv"], 90.0, places=6)

    def test_split_against_the_data_is_negative(self):
        figures = macro_post.compute(records.parse(log(splits={(6, 4): -0.05})))
        self.assertAlmostEqual(figures["split_mv"], -50.0, places=6)

    def test_status_bits_weighted(self):
        self.assertEqual(macro_post.compute(records.parse(log(good=17, code=6)))["good_reads"], 17)
        self.assertEqual(macro_post.compute(records.parse(log(good=17, code=6)))["code"], 6)

    def test_status_between_rails_fails(self):
        with self.assertRaises(records.RecordError):
            macro_post.compute(records.parse(log(status={"good3": 0.5})))

    def test_unfinished_schedule_fails(self):
        with self.assertRaises(records.RecordError):
            macro_post.compute(records.parse(log(stopped=0)))

    def test_missing_crossing_fails(self):
        lines = [line for line in log() if not line.startswith("rec t_q_s14_b9 ")]
        with self.assertRaises(records.RecordError):
            macro_post.compute(records.parse(lines))


if __name__ == "__main__":
    unittest.main()

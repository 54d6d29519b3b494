import math
import os
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "bench"))
import model  # noqa: E402
import records  # noqa: E402


def column_records(slopes=(1000.0, 2000.0, 1200.0), onset=0.02e-9, resolve=(0.12e-9, 0.10e-9),
                   output=0.3e-9):
    """Four reads a mode at 0.15 and 0.35 ns whose splits follow slope * (width - onset)."""
    found = {}
    for mode, slope in enumerate(slopes):
        found[f"m{mode}_vddp"] = 0.99
        for read, width in enumerate((0.15e-9, 0.15e-9, 0.35e-9, 0.35e-9)):
            prefix = f"m{mode}_r{read}_"
            found[prefix + "width"] = width
            found[prefix + "split"] = slope * 1e6 * (width - onset)
            found[prefix + "resolve"] = resolve[read // 2]
            if read:
                found[prefix + "output"] = output
    return found


class ColumnFigures(unittest.TestCase):
    def test_known_line(self):
        figures = model.column_figures(column_records())
        self.assertAlmostEqual(figures["slope_normal_mv_ns"], 1000.0, places=6)
        self.assertAlmostEqual(figures["slope_fast_mv_ns"], 2000.0, places=6)
        self.assertAlmostEqual(figures["slope_dependable_mv_ns"], 1200.0, places=6)
        self.assertAlmostEqual(figures["onset_ns"], 0.02, places=9)
        self.assertAlmostEqual(figures["output_ns"], 0.3, places=9)
        self.assertAlmostEqual(figures["split_ref_mv"], 330.0, places=6)
        self.assertAlmostEqual(figures["resolve_ns"], 0.10, places=9)
        # 20 ps over a split ratio of 330/130
        self.assertAlmostEqual(figures["resolve_tau_ns"], 0.02 / math.log(330 / 130), places=9)

    def test_output_takes_the_slower_edge(self):
        found = column_records()
        found["m0_r2_output"] = 0.5e-9
        self.assertAlmostEqual(model.column_figures(found)["output_ns"], 0.5, places=9)

    def test_header_left_off_fails(self):
        found = column_records()
        found["m1_vddp"] = 0.3
        with self.assertRaises(model.BenchError):
            model.column_figures(found)

    def test_slope_doubles(self):
        figures = model.column_figures(column_records(slopes=(2000.0, 2000.0, 1200.0)))
        self.assertAlmostEqual(figures["slope_normal_mv_ns"], 2000.0, places=6)

    def test_shrinking_split_fails(self):
        found = column_records()
        found["m0_r2_split"], found["m0_r0_split"] = found["m0_r0_split"], found["m0_r2_split"]
        found["m0_r3_split"], found["m0_r1_split"] = found["m0_r1_split"], found["m0_r3_split"]
        with self.assertRaises(model.BenchError):
            model.column_figures(found)

    def test_missing_record_fails(self):
        found = column_records()
        del found["m2_r3_split"]
        with self.assertRaises(records.RecordError):
            model.column_figures(found)


def rows_records(decode=1.2e-9, widths=(0, 0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9),
                 sae=0.2e-9):
    found = {}
    for code, width in enumerate(widths):
        clock = 20e-9 + 10e-9 * code
        found[f"clk_c{code}"] = clock
        if width:
            found[f"rise_c{code}"] = clock + decode
            found[f"fall_c{code}"] = clock + decode + width
            found[f"sae_c{code}"] = clock + decode + width + sae
        else:
            found[f"rise_c{code}"] = found[f"fall_c{code}"] = -1
            found[f"sae_c{code}"] = clock + 2e-9
    return found


class RowsFigures(unittest.TestCase):
    def test_known_pulses(self):
        figures = model.rows_figures(rows_records())
        self.assertEqual(figures["pulse_c0_ns"], 0.0)
        self.assertAlmostEqual(figures["pulse_c3_ns"], 0.4, places=9)
        self.assertAlmostEqual(figures["decode_ns"], 1.2, places=9)
        self.assertAlmostEqual(figures["sae_ns"], 0.2, places=9)

    def test_code_zero_pulse_is_kept(self):
        found = rows_records(widths=(0.1e-9, 0.2e-9, 0.3e-9, 0.4e-9, 0.5e-9, 0.6e-9, 0.7e-9, 0.8e-9))
        self.assertAlmostEqual(model.rows_figures(found)["pulse_c0_ns"], 0.1, places=9)

    def test_fall_before_rise_fails(self):
        found = rows_records()
        found["fall_c2"], found["rise_c2"] = found["rise_c2"], found["fall_c2"]
        with self.assertRaises(model.BenchError):
            model.rows_figures(found)

    def test_sae_outside_the_cycle_leaves_no_timing(self):
        found = rows_records()
        found["sae_c3"] = -1
        figures = model.rows_figures(found)
        self.assertAlmostEqual(figures["pulse_c3_ns"], 0.4, places=9)
        self.assertNotIn("decode_ns", figures)
        self.assertNotIn("sae_ns", figures)

    def test_no_pulse_at_all_leaves_no_timing(self):
        figures = model.rows_figures(rows_records(widths=(0,) * 8))
        self.assertEqual([figures[f"pulse_c{code}_ns"] for code in range(8)], [0.0] * 8)
        self.assertNotIn("decode_ns", figures)
        self.assertNotIn("sae_ns", figures)


def read_records(delays=((2.0e-9,) * 16, (2.0e-9,) * 16), words=(0x5555, 0xAAAA)):
    found = {"v_supply": 1.8}
    for (edge, word), bit_delays in zip(zip((0, 1), words), delays):
        clock = 2e-9 + 20e-9 * edge
        found[f"t_edge{edge}"] = clock
        for bit in range(16):
            found[f"t_q_e{edge}_b{bit}"] = clock + bit_delays[bit]
            found[f"q_e{edge}_b{bit}"] = 1.8 if word >> bit & 1 else 0.0
    return found


class TransistorRead(unittest.TestCase):
    def test_worst_bit_either_read(self):
        slow = [2.0e-9] * 16
        slow[7] = 2.5e-9
        for delays in ((slow, [2.0e-9] * 16), ([2.0e-9] * 16, slow)):
            worst, errors = model.transistor_read(read_records(delays=delays))
            self.assertAlmostEqual(worst, 2.5, places=9)
            self.assertEqual(errors, 0)

    def test_wrong_and_unmoved_bits(self):
        found = read_records(words=(0x5554, 0xAAAA))
        found["t_q_e1_b4"] = -1
        self.assertEqual(model.transistor_read(found)[1], 2)

    def test_split_signed_by_the_stored_bit(self):
        found = read_records()
        found["split_e0"] = -0.200  # column 15 of 0x5555 holds 0
        found["split_e1"] = 0.250
        self.assertEqual([round(split, 9) for split in model.transistor_splits(found)], [200.0, 250.0])
        # 10% against the first read and 12% against the second
        self.assertAlmostEqual(model.split_error_pct(220.0, model.transistor_splits(found)), 12.0, places=9)

    def test_split_against_the_stored_bit_fails(self):
        found = read_records()
        found["split_e0"] = 0.200
        found["split_e1"] = 0.250
        with self.assertRaises(model.BenchError):
            model.split_error_pct(220.0, model.transistor_splits(found))

    def test_missing_split_fails(self):
        with self.assertRaises(records.RecordError):
            model.transistor_splits(read_records())

    def test_missing_bit_fails(self):
        found = read_records()
        del found["q_e1_b15"]
        with self.assertRaises(records.RecordError):
            model.transistor_read(found)


COLUMN = """* extracted
.subckt column WL0 WL1 SAE PREB VDD VDDP VSS
X1 q WL0 bl VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.1 ps=1.3 w=0.42 l=0.4
X2 qb WL0 blb VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.1 ps=1.3 w=0.42 l=0.4
X3 tail SAE VSS VSS sky130_fd_pr__nfet_01v8 ad=0.5 pd=4.5 as=0.5 ps=4.5 w=2 l=0.15
X4 so SAE VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.1 pd=1.3 as=0.1 ps=1.3 w=0.42 l=0.15
X5 bl PREB VDDP VDDP sky130_fd_pr__pfet_01v8 ad=0.3 pd=1.8 as=0.2 ps=2.2 w=0.84 l=0.15
X6 q WL1 bl VSS sky130_fd_pr__nfet_01v8 ad=0.4 pd=2.6 as=0.1 ps=1.3 w=0.42 l=0.4
C1 WL0 VSS 1.5f
C2 bl WL0 0.5e-15
C3 SAE VDD 2f
C4 PREB VSS 1f
C5 WL1 VSS 1.6f
.ends
"""


class ArrayLoads(unittest.TestCase):
    def test_port_load(self):
        with tempfile.NamedTemporaryFile("w", suffix=".spice", delete=False) as handle:
            handle.write(COLUMN)
        try:
            _, devices = model.column_subcircuit(handle.name)
        finally:
            os.unlink(handle.name)
        capacitance, gates = model.port_load(devices, "WL0")
        self.assertAlmostEqual(capacitance, 2.0e-15, places=20)
        self.assertEqual(len(gates), 2)
        self.assertEqual(gates[0][1], "VSS")
        capacitance, gates = model.port_load(devices, "SAE")
        self.assertEqual(sorted(rail for _, rail, _ in gates), ["VDDP", "VSS"])
        with self.assertRaises(model.BenchError):
            model.port_load(devices, "CTRL0")

    def test_garbled_capacitor_fails(self):
        with self.assertRaises(model.BenchError):
            model.parse_value("1.5ff")


if __name__ == "__main__":
    unittest.main()

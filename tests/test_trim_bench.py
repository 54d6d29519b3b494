import io
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import trim_bench  # noqa: E402


def case_lines(name):
    with open(os.path.join(HERE, "cases", name)) as handle:
        return handle.read().splitlines()


def replaced(lines, old, new):
    return [new if line == old else line for line in lines]


class ReadOutputTest(unittest.TestCase):
    def test_all_cases_passed(self):
        figures, cases = trim_bench.read_output(case_lines("trim_bench_passed.log"))
        self.assertEqual(figures, {"cases": 9, "failures": 0})
        self.assertEqual(len(cases), 13)
        self.assertTrue(cases[0].startswith("case first_pass_0: pass, "))
        self.assertTrue(cases[-1].startswith("case access_near_cycle: pass, "))

    def test_guard_step_dropped(self):
        figures, cases = trim_bench.read_output(case_lines("trim_bench_guard_dropped.log"))
        self.assertEqual(figures, {"cases": 9, "failures": 11})
        missed = [line.split(":")[0] for line in cases if ": MISS, " in line]
        self.assertEqual(len(missed), 11)
        self.assertNotIn("case first_pass_7", missed)
        self.assertNotIn("case no_pass", missed)
        self.assertIn("case first_pass_6", missed)

    def test_failures_must_match_the_misses(self):
        # a miss hidden behind failures = 0
        lines = case_lines("trim_bench_guard_dropped.log")
        lines = replaced(lines, "failures = 11", "failures = 0")
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(lines)
        # a failure with no missed case
        lines = replaced(case_lines("trim_bench_passed.log"), "failures = 0", "failures = 1")
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(lines)

    def test_cases_must_match_the_case_lines(self):
        for count in ("8", "10", "13"):
            lines = replaced(case_lines("trim_bench_passed.log"), "cases = 9", f"cases = {count}")
            with self.assertRaises(trim_bench.BenchError):
                trim_bench.read_output(lines)

    def test_cases_count_distinct_first_passes(self):
        # without the no_pass case, the other twelve show eight first passes
        lines = [line for line in case_lines("trim_bench_passed.log") if not line.startswith("case no_pass")]
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(lines)
        figures, cases = trim_bench.read_output(replaced(lines, "cases = 9", "cases = 8"))
        self.assertEqual(figures["cases"], 8)
        self.assertEqual(len(cases), 12)

    def test_missing_figure_fails(self):
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(case_lines("trim_bench_no_failures.log"))
        lines = case_lines("trim_bench_passed.log")
        lines = [line for line in lines if not line.startswith("cases")]
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(lines)

    def test_garbled_figure_fails(self):
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(case_lines("trim_bench_garbled.log"))

    def test_figure_printed_twice_fails(self):
        lines = case_lines("trim_bench_passed.log") + ["failures = 0"]
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(lines)

    def test_garbled_case_line_fails(self):
        lines = case_lines("trim_bench_passed.log")
        lines[0] = "case first_pass_0 passed"
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output(lines)

    def test_empty_output_fails(self):
        with self.assertRaises(trim_bench.BenchError):
            trim_bench.read_output([])


# stands in for Verilator: writes a bench binary that prints a case file and exits with a status
FAKE_VERILATOR = """#!/bin/sh
while [ $# -gt 0 ]; do
    [ "$1" = --Mdir ] && build=$2
    shift
done
mkdir -p "$build"
printf '#!/bin/sh\\ncat %s\\nexit %s\\n' "$BENCH_OUTPUT" "$BENCH_STATUS" > "$build/Vtrim_bench"
chmod +x "$build/Vtrim_bench"
"""


class RunTest(unittest.TestCase):
    def main(self, folder, verilator, output="trim_bench_passed.log", status=0):
        environment = {
            "SIGNOFF_DIR": os.path.join(folder, "run"),
            "VERILATOR": verilator,
            "BENCH_OUTPUT": os.path.abspath(os.path.join(HERE, "cases", output)),
            "BENCH_STATUS": str(status),
        }
        with mock.patch.dict(os.environ, environment), \
                mock.patch("sys.stdout", new_callable=io.StringIO) as printed, \
                mock.patch("sys.stderr", new_callable=io.StringIO) as errors:
            code = trim_bench.main()
        return code, printed.getvalue(), errors.getvalue()

    def fake_verilator(self, folder):
        path = os.path.join(folder, "verilator")
        with open(path, "w") as handle:
            handle.write(FAKE_VERILATOR)
        os.chmod(path, 0o755)
        return path

    def test_figures_are_passed_through(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed, _ = self.main(folder, self.fake_verilator(folder))
        self.assertEqual(code, 0)
        lines = printed.splitlines()
        self.assertEqual(lines[-2:], ["cases = 9", "failures = 0"])
        self.assertEqual(len([line for line in lines if line.startswith("case ")]), 13)

    def test_misses_are_passed_through(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed, _ = self.main(folder, self.fake_verilator(folder),
                                         "trim_bench_guard_dropped.log")
        self.assertEqual(code, 0)
        self.assertIn("failures = 11", printed.splitlines())
        self.assertIn("check first_pass_6 cycle 17: fuse_code is 6, expected 7", printed)

    def test_failed_compile_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed, errors = self.main(folder, "false")
        self.assertEqual(code, 1)
        self.assertEqual(printed, "")
        self.assertIn("compile failed", errors)

    def test_failed_run_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed, errors = self.main(folder, self.fake_verilator(folder), status=3)
        self.assertEqual(code, 1)
        self.assertEqual(printed, "")
        self.assertIn("bench run failed", errors)

    def test_missing_figure_exits_non_zero(self):
        with tempfile.TemporaryDirectory() as folder:
            code, printed, errors = self.main(folder, self.fake_verilator(folder),
                                              "trim_bench_no_failures.log")
        self.assertEqual(code, 1)
        self.assertEqual(printed, "")
        self.assertIn("no failures line", errors)


if __name__ == "__main__":
    unittest.main()

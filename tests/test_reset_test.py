import io
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import reset_test  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as log:
        return log.read()


class ResetTestTest(unittest.TestCase):
    def test_count_of_an_unreset_output(self):
        self.assertEqual(reset_test.unknown_outputs(case("reset_unreset_output.log")), 49)

    def test_clean_run_reads_zero(self):
        self.assertEqual(reset_test.unknown_outputs(case("reset_known.log")), 0)

    def test_missing_line_fails(self):
        with self.assertRaises(reset_test.ResetTestError):
            reset_test.unknown_outputs(case("reset_missing.log"))

    def test_garbled_line_fails(self):
        with self.assertRaises(reset_test.ResetTestError):
            reset_test.unknown_outputs(case("reset_garbled.log"))

    def test_two_lines_fail_in_either_order(self):
        for first, second in ((0, 49), (49, 0)):
            text = f"unknown_outputs = {first}\nunknown_outputs = {second}\n"
            with self.assertRaises(reset_test.ResetTestError):
                reset_test.unknown_outputs(text)

    def test_failing_step_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(reset_test.ResetTestError):
                reset_test.step([sys.executable, "-c", "import sys; sys.exit(3)"], folder, "step.log")

    def test_missing_compiler_exits_nonzero(self):
        stderr = sys.stderr
        sys.stderr = io.StringIO()
        try:
            with tempfile.TemporaryDirectory() as folder:
                with mock.patch.object(reset_test, "IVERILOG", os.path.join(folder, "iverilog")):
                    self.assertEqual(reset_test.main(["reset_test.py", folder]), 1)
        finally:
            sys.stderr = stderr


if __name__ == "__main__":
    unittest.main()

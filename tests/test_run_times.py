import os
import sys
import tempfile
import unittest

HERE = os.path.dirname(__file__)
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import run_times  # noqa: E402


def make_run(top, path, start, end, names=("run.sp", "run.log")):
    folder = os.path.join(top, *path.split("/"))
    os.makedirs(folder)
    for name, stamp in zip(names, (start, end)):
        target = os.path.join(folder, name)
        open(target, "w").close()
        os.utime(target, (stamp, stamp))


class RunTimesTest(unittest.TestCase):
    def test_known_answer(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "macro/tt", 1000, 1000 + 1320)
            make_run(top, "macro/ss_cold", 1000, 1000 + 1800)
            make_run(top, "margin/tt", 1000, 1000 + 60)
            rows = run_times.table(run_times.runs(top))
        self.assertEqual(rows[2], "| macro | 2 | 52.0 | 30.0 | ss_cold |")
        self.assertEqual(rows[3], "| margin | 1 | 1.0 | 1.0 | tt |")
        self.assertEqual(rows[4], "| all | 3 | 53.0 | 30.0 | macro ss_cold |")

    def test_longest_in_either_order(self):
        for first, second in ((600, 120), (120, 600)):
            with tempfile.TemporaryDirectory() as top:
                make_run(top, "wake/tt", 0, first)
                make_run(top, "wake/ff_hot", 0, second)
                rows = run_times.table(run_times.runs(top))
            self.assertEqual(rows[2].split(" | ")[3], "10.0")

    def test_command_bench(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "model/tt", 0, 300, ("command.log.cmd", "command.log"))
            make_run(top, "model/ss_cold", 0, 420, ("command.log.cmd", "command.log"))
            rows = run_times.table(run_times.runs(top))
        self.assertEqual(rows[2], "| model | 2 | 12.0 | 7.0 | ss_cold |")

    def test_command_without_log_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "flow/tt", 0, 10, ("command.log.cmd", "command.log"))
            os.remove(os.path.join(top, "flow", "tt", "command.log"))
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs(top)

    def test_run_without_log_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "macro/tt", 0, 10)
            os.remove(os.path.join(top, "macro", "tt", "run.log"))
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs(top)

    def test_empty_folder_fails(self):
        with tempfile.TemporaryDirectory() as top:
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs(top)

    def test_log_older_than_deck_fails(self):
        with tempfile.TemporaryDirectory() as top:
            make_run(top, "macro/tt", 100, 50)
            with self.assertRaises(run_times.RunTimeError):
                run_times.runs(top)


if __name__ == "__main__":
    unittest.main()

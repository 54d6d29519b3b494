import io
import os
import sys
import tempfile
import unittest
from unittest import mock

HERE = os.path.dirname(os.path.abspath(__file__))
sys.path.insert(0, os.path.join(HERE, "..", "bench"))
import flow_bench  # noqa: E402


def case(name):
    with open(os.path.join(HERE, "cases", name)) as found:
        return found.read()


class RouteViolationsTest(unittest.TestCase):
    def test_clean_route(self):
        self.assertEqual(flow_bench.route_violations("", case("flow_route_clean.json")), 0)

    def test_three_listed_and_counted(self):
        found = flow_bench.route_violations(case("flow_drc_three.rpt"), case("flow_route_three.json"))
        self.assertEqual(found, 3)

    def test_report_and_count_disagree_in_either_order(self):
        for report, metrics in (("", "flow_route_three.json"), ("flow_drc_three.rpt", "flow_route_clean.json")):
            text = case(report) if report else ""
            with self.assertRaises(flow_bench.FlowError):
                flow_bench.route_violations(text, case(metrics))

    def test_missing_count_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.route_violations("", '{"detailedroute__route__net": 189}')

    def test_garbled_metrics_fail(self):
        for text in ('{"detailedroute__route__drc_errors": ', '{"detailedroute__route__drc_errors": "0"}',
                     '{"detailedroute__route__drc_errors": 0.5}', "[]"):
            with self.assertRaises(flow_bench.FlowError):
                flow_bench.route_violations("", text)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.route_violations("Metal Spacing at (6.6, 34.3)\n", case("flow_route_clean.json"))


    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as folder:
            with self.assertRaises(flow_bench.FlowError):
                flow_bench.read(os.path.join(folder, "5_route_drc.rpt"))


class SlacksTest(unittest.TestCase):
    def test_known_answer(self):
        found = flow_bench.slacks(case("flow_sta_fast.log"))
        self.assertEqual(found, {"setup": 8.8789, "hold": 0.1031})

    def test_negative_slack_keeps_its_sign(self):
        found = flow_bench.slacks("setup_slack_ns = 2.5000\nhold_slack_ns = -0.0420\n")
        self.assertEqual(found, {"setup": 2.5, "hold": -0.042})

    def test_order_does_not_matter(self):
        found = flow_bench.slacks("hold_slack_ns = 0.3000\nsetup_slack_ns = -1.2000\n")
        self.assertEqual(found, {"setup": -1.2, "hold": 0.3})

    def test_missing_line_fails(self):
        with self.assertRaises(flow_bench.FlowError):
            flow_bench.slacks("setup_slack_ns = 8.8789\n")

    def test_garbled_or_untimed_slack_fails(self):
        for value in ("INF", "nan", "1e+30", "-1e+30", "8.87.89", ""):
            with self.assertRaises(flow_bench.FlowError):
                flow_bench.slacks(f"setup_slack_ns = 8.8789\nhold_slack_ns = {value}\n")

    def test_repeated_line_fails(self):
        for first, second in (("0.1", "0.2"), ("0.2", "0.1")):
            text = f"setup_slack_ns = 1.0\nhold_slack_ns = {first}\nhold_slack_ns = {second}\n"
            with self.assertRaises(flow_bench.FlowError):
                flow_bench.slacks(text)


class MainTest(unittest.TestCase):
    def test_missing_flow_home_exits_nonzero(self):
        environment = {name: value for name, value in os.environ.items() if name != "FLOW_HOME"}
        stderr = sys.stderr
        sys.stderr = io.StringIO()
        try:
            with mock.patch.dict(os.environ, environment, clear=True):
                with tempfile.TemporaryDirectory() as folder:
                    self.assertEqual(flow_bench.main(["flow_bench.py", folder]), 1)
        finally:
            sys.stderr = stderr


if __name__ == "__main__":
    unittest.main()

"""Tests of flow/flow_report.py: reports with known counts, the worst corner either way, and inputs that must fail."""
import os
import subprocess
import sys
import unittest

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
sys.path.insert(0, os.path.join(ROOT, "flow"))
import flow_report  # noqa: E402

CASES = os.path.join(ROOT, "tests", "cases", "flow")
SCRIPT = os.path.join(ROOT, "flow", "flow_report.py")


def case(name):
    return os.path.join(CASES, name)


def text(name):
    with open(case(name)) as f:
        return f.read()


def run(drc, antenna, route_log, slack):
    return subprocess.run(
        [sys.executable, SCRIPT, "--drc", case(drc), "--antenna", case(antenna),
         "--route-log", case(route_log), "--slack", case(slack)],
        capture_output=True, text=True)


def figures(stdout):
    return dict(line.split(" = ") for line in stdout.splitlines())


class KnownAnswer(unittest.TestCase):
    def test_dirty_run(self):
        result = run("drc_two.rpt", "antenna_one.log", "route_dirty.log", "slack_slow_worse.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout),
                         {"violations": "3", "setup_slack_ns": "4.613", "hold_slack_ns": "0.155"})

    def test_clean_run(self):
        result = run("empty.rpt", "empty.rpt", "route_clean.log", "slack_slow_worse.log")
        self.assertEqual(result.returncode, 0, result.stderr)
        self.assertEqual(figures(result.stdout)["violations"], "0")

    def test_counts_apart(self):
        log = text("route_dirty.log")
        self.assertEqual(flow_report.drc_violations(text("drc_two.rpt"), log), 2)
        self.assertEqual(flow_report.antenna_violations(text("antenna_one.log"), log), 1)


class WorstCorner(unittest.TestCase):
    def test_slow_setup_fast_hold(self):
        slacks = flow_report.corner_slacks(text("slack_slow_worse.log"))
        self.assertEqual(flow_report.worst_slacks(slacks), (4.613, 0.1546))

    def test_fast_setup_slow_hold(self):
        slacks = flow_report.corner_slacks(text("slack_fast_worse.log"))
        self.assertEqual(flow_report.worst_slacks(slacks), (-0.3, 0.08))

    def test_line_order_does_not_matter(self):
        lines = text("slack_fast_worse.log").splitlines()
        slacks = flow_report.corner_slacks("\n".join(reversed(lines)))
        self.assertEqual(flow_report.worst_slacks(slacks), (-0.3, 0.08))


class MustFail(unittest.TestCase):
    def assertFails(self, result):
        self.assertNotEqual(result.returncode, 0)
        self.assertNotIn("violations =", result.stdout)

    def test_missing_drc_report(self):
        self.assertFails(run("nosuch.rpt", "empty.rpt", "route_clean.log", "slack_slow_worse.log"))

    def test_missing_antenna_report(self):
        self.assertFails(run("empty.rpt", "nosuch.log", "route_clean.log", "slack_slow_worse.log"))

    def test_missing_route_log(self):
        self.assertFails(run("empty.rpt", "empty.rpt", "nosuch.log", "slack_slow_worse.log"))

    def test_missing_slack_log(self):
        self.assertFails(run("empty.rpt", "empty.rpt", "route_clean.log", "nosuch.log"))

    def test_garbled_drc_report(self):
        self.assertFails(run("drc_garbled.rpt", "empty.rpt", "route_clean.log",
                             "slack_slow_worse.log"))

    def test_empty_report_against_dirty_log(self):
        self.assertFails(run("empty.rpt", "antenna_one.log", "route_dirty.log",
                             "slack_slow_worse.log"))

    def test_route_log_without_summary(self):
        self.assertFails(run("empty.rpt", "empty.rpt", "route_no_summary.log",
                             "slack_slow_worse.log"))

    def test_one_corner_only(self):
        self.assertFails(run("empty.rpt", "empty.rpt", "route_clean.log", "slack_one_corner.log"))

    def test_garbled_slack(self):
        self.assertFails(run("empty.rpt", "empty.rpt", "route_clean.log", "slack_garbled.log"))

    def test_unconstrained_corner(self):
        self.assertFails(run("empty.rpt", "empty.rpt", "route_clean.log",
                             "slack_unconstrained.log"))


if __name__ == "__main__":
    unittest.main()

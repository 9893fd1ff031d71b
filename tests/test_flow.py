# ============================================================================
# test_flow.py -- tests of the flow bench's report readers
# ============================================================================
import contextlib
import importlib.util
import io
import os
import tempfile
import unittest
from unittest import mock

HERE   = os.path.dirname(os.path.abspath(__file__))
CASES  = os.path.join(HERE, "cases", "flow")
SCRIPT = os.path.join(HERE, "..", "benches", "flow.py")

spec = importlib.util.spec_from_file_location("flow_bench", SCRIPT)
flow = importlib.util.module_from_spec(spec)
spec.loader.exec_module(flow)


def case(name):
    return os.path.join(CASES, name)


# ----------------------------------------------------------------------------
# slack
# ----------------------------------------------------------------------------

class KnownReport(unittest.TestCase):

    def test_setup(self):
        self.assertEqual(flow.setup_slack(case("known.rpt"), case("known.json")),
                         (41.2713, "slow"))

    def test_hold(self):
        self.assertEqual(flow.hold_slack(case("known.rpt"), case("known.json")),
                         (0.0913804, "fast"))

    def test_paths_of_each_section(self):
        with open(case("known.rpt")) as handle:
            text = handle.read()
        setup = flow.read_paths(flow.section(text, flow.SETUP_SECTION, "known"), "known")
        hold = flow.read_paths(flow.section(text, flow.HOLD_SECTION, "known"), "known")
        self.assertEqual(setup, [("slow", 69.36), ("slow", 41.27)])
        self.assertEqual(hold, [("fast", 0.09), ("fast", 0.14)])

    def test_corners_of_the_session(self):
        with open(case("known.rpt")) as handle:
            self.assertEqual(flow.report_corners(handle.read(), "known"), ["slow", "fast"])


class WorstCorner(unittest.TestCase):

    def test_slow_worse_listed_second(self):
        report, metrics = case("slow_worse.rpt"), case("slow_worse.json")
        self.assertEqual(flow.setup_slack(report, metrics), (2.14871, "slow"))
        self.assertEqual(flow.hold_slack(report, metrics), (0.352204, "slow"))

    def test_fast_worse_listed_first(self):
        report, metrics = case("fast_worse.rpt"), case("fast_worse.json")
        self.assertEqual(flow.setup_slack(report, metrics), (2.14871, "fast"))
        self.assertEqual(flow.hold_slack(report, metrics), (0.352204, "fast"))

    def test_worst_by_corner_either_order(self):
        paths = [("slow", 3.0), ("fast", 1.0), ("slow", 2.0)]
        self.assertEqual(flow.worst_by_corner(paths), {"slow": 2.0, "fast": 1.0})
        self.assertEqual(flow.worst_by_corner(paths[::-1]), {"slow": 2.0, "fast": 1.0})

    def test_slack_just_below_zero(self):
        value, corner = flow.setup_slack(case("rounded.rpt"), case("rounded.json"))
        self.assertLess(value, 0)
        self.assertEqual(corner, "slow")


class SetupAndHold(unittest.TestCase):

    def test_not_swapped(self):
        report, metrics = case("known.rpt"), case("known.json")
        setup, _ = flow.setup_slack(report, metrics)
        hold, _ = flow.hold_slack(report, metrics)
        self.assertGreater(setup, 40)
        self.assertLess(hold, 1)

    def test_hold_metric_missing(self):
        with self.assertRaisesRegex(flow.FlowError, "finish__timing__hold__ws"):
            flow.hold_slack(case("slow_worse.rpt"), case("no_hold.json"))


class BrokenReports(unittest.TestCase):

    def test_missing_report(self):
        with self.assertRaisesRegex(flow.FlowError, "missing report"):
            flow.setup_slack(case("absent.rpt"), case("known.json"))

    def test_missing_metrics(self):
        with self.assertRaisesRegex(flow.FlowError, "missing report"):
            flow.hold_slack(case("known.rpt"), case("absent.json"))

    def test_garbled_slack_line(self):
        with self.assertRaisesRegex(flow.FlowError, "cannot read the slack line"):
            flow.setup_slack(case("garbled.rpt"), case("garbled.json"))

    def test_truncated_metrics(self):
        with self.assertRaisesRegex(flow.FlowError, "not JSON"):
            flow.setup_slack(case("known.rpt"), case("truncated.json"))

    def test_one_corner_timed(self):
        with self.assertRaisesRegex(flow.FlowError, "did not time corner fast"):
            flow.setup_slack(case("one_corner.rpt"), case("one_corner.json"))

    def test_metrics_disagree(self):
        with self.assertRaisesRegex(flow.FlowError, "gives 2.15 at slow"):
            flow.setup_slack(case("slow_worse.rpt"), case("disagree.json"))

    def test_section_missing(self):
        with self.assertRaisesRegex(flow.FlowError, "no section"):
            flow.setup_slack(case("route_three.rpt"), case("known.json"))

    def test_path_without_corner(self):
        lines = ["Startpoint: cmp (input port clocked by clk)",
                 "Path Type: max",
                 "                                 41.27   slack (MET)"]
        with self.assertRaisesRegex(flow.FlowError, "names no corner"):
            flow.read_paths(lines, "excerpt")

    def test_status_against_sign(self):
        lines = ["Startpoint: cmp (input port clocked by clk)",
                 "Corner: slow",
                 "                                 -1.50   slack (MET)"]
        with self.assertRaisesRegex(flow.FlowError, "marked MET"):
            flow.read_paths(lines, "excerpt")

    def test_no_paths(self):
        with self.assertRaisesRegex(flow.FlowError, "no timed path"):
            flow.read_paths(["No paths found."], "excerpt")


# ----------------------------------------------------------------------------
# router violations
# ----------------------------------------------------------------------------

class RouteViolations(unittest.TestCase):

    def test_clean(self):
        self.assertEqual(flow.route_violations(case("route_clean.rpt"), case("route_clean.json")), 0)

    def test_three(self):
        self.assertEqual(flow.route_violations(case("route_three.rpt"), case("route_three.json")), 3)

    def test_count_against_metric(self):
        with self.assertRaisesRegex(flow.FlowError, "lists 3 violations"):
            flow.route_violations(case("route_three.rpt"), case("route_clean.json"))

    def test_missing_report(self):
        with self.assertRaisesRegex(flow.FlowError, "missing report"):
            flow.route_violations(case("absent.rpt"), case("route_clean.json"))

    def test_missing_metric(self):
        with self.assertRaisesRegex(flow.FlowError, "drc_errors"):
            flow.route_violations(case("route_clean.rpt"), case("known.json"))

    def test_garbled_line(self):
        with self.assertRaisesRegex(flow.FlowError, "cannot read 'violation: Short'"):
            flow.route_violations(case("route_garbled.rpt"), case("route_three.json"))


# ----------------------------------------------------------------------------
# whole bench, with a stand-in for the flow
# ----------------------------------------------------------------------------

class Bench(unittest.TestCase):

    def run_bench(self, makefile):
        with tempfile.TemporaryDirectory() as folder:
            flow_home = os.path.join(folder, "orfs")
            os.makedirs(flow_home)
            with open(os.path.join(flow_home, "Makefile"), "w") as handle:
                handle.write(makefile)
            environment = {"FLOW_HOME": flow_home, "SIGNOFF_DIR": os.path.join(folder, "run")}
            stdout, stderr = io.StringIO(), io.StringIO()
            with mock.patch.dict(os.environ, environment), \
                    contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
                status = flow.main()
        return status, stdout.getvalue(), stderr.getvalue()

    def test_flow_fails(self):
        status, stdout, stderr = self.run_bench("%:\n\t@echo placement failed; exit 3\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(stdout, "")
        self.assertIn("placement failed", stderr)

    def test_flow_leaves_no_report(self):
        status, stdout, stderr = self.run_bench("%:\n\t@true\n")
        self.assertNotEqual(status, 0)
        self.assertEqual(stdout, "")
        self.assertIn("missing report", stderr)

    def test_no_flow_home(self):
        stdout, stderr = io.StringIO(), io.StringIO()
        with tempfile.TemporaryDirectory() as folder, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": folder}), \
                contextlib.redirect_stdout(stdout), contextlib.redirect_stderr(stderr):
            os.environ.pop("FLOW_HOME", None)
            status = flow.main()
        self.assertNotEqual(status, 0)
        self.assertIn("FLOW_HOME", stderr.getvalue())


if __name__ == "__main__":
    unittest.main()

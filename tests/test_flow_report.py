"""Flow report reader tests."""

import io
import sys
import tempfile
import unittest
from contextlib import redirect_stderr, redirect_stdout
from pathlib import Path
from unittest import mock

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "flow"))
import report  # noqa: E402

CASES = Path(__file__).resolve().parent / "cases" / "flow"


def case(name):
    return (CASES / name).read_text()


def read(checks=None, analysis=None, route=None, drc=None):
    return report.figures(case("checks.rpt") if checks is None else checks,
                          case("analysis.rpt") if analysis is None else analysis,
                          case("route.log") if route is None else route,
                          case("drc_count.rpt") if drc is None else drc)


class KnownAnswer(unittest.TestCase):
    def test_figures(self):
        result, delays = read()
        self.assertEqual(result["violations"], 0)
        self.assertAlmostEqual(result["setup_slack_slow_ns"], 1.8419)
        self.assertAlmostEqual(result["hold_slack_slow_ns"], 0.7764)
        self.assertAlmostEqual(result["setup_slack_fast_ns"], 5.5689)
        self.assertAlmostEqual(result["hold_slack_fast_ns"], 0.1691)
        self.assertAlmostEqual(result["controller_power_uw"], 458.2639, places=3)

    def test_delays(self):
        _, delays = read()
        self.assertAlmostEqual(delays["input to decision, slow, max"], 6.2581)
        self.assertAlmostEqual(delays["clock to decision, slow, max"], 6.0243)
        self.assertAlmostEqual(delays["input to decision, slow, min"], 1.9518)
        self.assertAlmostEqual(delays["input to decision, fast, min"], 0.7272)
        self.assertAlmostEqual(delays["clock to decision, fast, min"], 0.7212)
        self.assertAlmostEqual(delays["clock to decision, typical, max"], 2.6212)
        self.assertAlmostEqual(delays["input to decision, fast, max"], 1.3261)

    def test_violations_add_up(self):
        checks = case("checks.rpt").replace("violating nets 0", "violating nets 2").replace("unrouted nets 0", "unrouted nets 3")
        route = case("route.log") + "[INFO DRT-0199]   Number of violations = 5.\n"
        result, _ = read(checks=checks, route=route, drc="7\n")
        self.assertEqual(result["violations"], 17)

    def test_last_routing_pass_counts(self):
        route = case("route.log").replace("Number of violations = 0.", "Number of violations = 4.")
        result, _ = read(route=route)
        self.assertEqual(result["violations"], 4)


class Slack(unittest.TestCase):
    def test_negative_slack_reads_negative(self):
        checks = case("checks.rpt").replace("clock                                   0.1691", "clock                                  -0.0420")
        result, _ = read(checks=checks)
        self.assertAlmostEqual(result["hold_slack_fast_ns"], -0.042)

    def test_worse_group_first(self):
        table = "Group Slack\n-----\nclock -0.2000\nasynchronous 0.3000\n"
        self.assertAlmostEqual(report.worst_slack(table, "test"), -0.2)

    def test_worse_group_last(self):
        table = "Group Slack\n-----\nasynchronous 0.3000\nclock -0.2000\n"
        self.assertAlmostEqual(report.worst_slack(table, "test"), -0.2)

    def test_corners_kept_apart(self):
        checks = case("checks.rpt").replace("clock                                   1.8419", "clock                                   0.0100")
        result, _ = read(checks=checks)
        self.assertAlmostEqual(result["setup_slack_slow_ns"], 0.01)
        self.assertAlmostEqual(result["setup_slack_fast_ns"], 5.5689)


class Failures(unittest.TestCase):
    def assertFails(self, **texts):
        with self.assertRaises(report.ReportError):
            read(**texts)

    def test_missing_section(self):
        self.assertFails(checks=case("checks.rpt").replace("## hold fast\n", ""))

    def test_repeated_section(self):
        self.assertFails(checks=case("checks.rpt") + "## antennas\nviolating nets 0\n")

    def test_garbled_slack(self):
        self.assertFails(checks=case("checks.rpt").replace("0.1691", "0.1x91"))

    def test_empty_slack_table(self):
        self.assertFails(checks=case("checks.rpt").replace("asynchronous                            5.3187\nclock                                   1.8419\n", ""))

    def test_missing_antenna_line(self):
        self.assertFails(checks=case("checks.rpt").replace("violating nets 0\n", ""))

    def test_unclean_timing_checks(self):
        self.assertFails(checks=case("checks.rpt").replace("## timing checks\n", "## timing checks\nWarning: There are 2 unconstrained endpoints.\n"))

    def test_no_routing_count(self):
        self.assertFails(route="Total wire length = 4370 um.\n")

    def test_garbled_drc_count(self):
        self.assertFails(drc="no report\n")

    def test_missing_power(self):
        analysis = case("analysis.rpt")
        self.assertFails(analysis=analysis[:analysis.index("Total ")])

    def test_two_endpoint_rows(self):
        row = "wl (output)                            10.0000    6.2581    3.7419 (MET)\n"
        self.assertFails(analysis=case("analysis.rpt").replace(row, row + row))

    def test_missing_report_file(self):
        with tempfile.TemporaryDirectory() as folder:
            error, output = io.StringIO(), io.StringIO()
            arguments = ["report.py", folder, "--analysis", str(Path(folder) / "analysis.rpt")]
            with mock.patch.object(sys, "argv", arguments), redirect_stderr(error), redirect_stdout(output):
                self.assertEqual(report.main(), 1)
            self.assertIn("is missing", error.getvalue())
            self.assertEqual(output.getvalue(), "")


class Printed(unittest.TestCase):
    def test_figures_printed(self):
        with tempfile.TemporaryDirectory() as folder:
            work = Path(folder)
            reports = work / "reports" / "sky130hd" / "noaburst_ctrl" / "base"
            logs = work / "logs" / "sky130hd" / "noaburst_ctrl" / "base"
            reports.mkdir(parents=True)
            logs.mkdir(parents=True)
            (reports / "6_noaburst.rpt").write_text(case("checks.rpt"))
            (reports / "6_drc_count.rpt").write_text(case("drc_count.rpt"))
            (logs / "5_2_route.log").write_text(case("route.log"))
            (work / "analysis.rpt").write_text(case("analysis.rpt"))
            output = io.StringIO()
            arguments = ["report.py", str(work), "--analysis", str(work / "analysis.rpt")]
            with mock.patch.object(sys, "argv", arguments), redirect_stdout(output):
                self.assertEqual(report.main(), 0)
        printed = [line for line in output.getvalue().splitlines() if "=" in line]
        self.assertEqual(printed, ["violations = 0", "setup_slack_slow_ns = 1.8419", "hold_slack_slow_ns = 0.7764",
                                   "setup_slack_fast_ns = 5.5689", "hold_slack_fast_ns = 0.1691",
                                   "controller_power_uw = 458.2639"])


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import flow_figures as flow

ROUTE_LOG = """[INFO DRT-0199]   Number of violations = 7.
[INFO DRT-0199]   Number of violations = 0.
[INFO DRT-0198] Complete detail routing.
[INFO GRT-0012] Found 0 antenna violations.
[INFO ANT-0002] Found 3 net violations.
[INFO ANT-0001] Found 4 pin violations.
[INFO ANT-0002] Found 1 net violations.
"""

DRC_REPORT = """violation type: Short
\tsrcs: net1 net2
\tbbox = ( 1.0, 2.0 ) - ( 1.5, 2.5 ) on Layer met1
violation type: Metal Spacing
\tsrcs: net3
\tbbox = ( 3.0, 2.0 ) - ( 3.5, 2.5 ) on Layer met2
"""

STA_REPORT = """OpenROAD 26Q2
unrouted_nets = 2
slack setup slow = 9.4347 from raw_bit to fault$_DFF_PN0_/D
slack hold slow = 0.6059 from hold to hold_before$_DFF_PN1_/D
slack setup fast = 13.8909 from raw_bit to fault$_DFF_PN0_/D
slack hold fast = -0.0125 from apt_index[9]$_DFFE_PN0P_/Q to apt_index[9]$_DFFE_PN0P_/D
"""


def write_work(root, route=ROUTE_LOG, drc="", sta=STA_REPORT):
    logs = os.path.join(root, "logs", "sky130hd", "health_test", "base")
    reports = os.path.join(root, "reports", "sky130hd", "health_test", "base")
    os.makedirs(logs)
    os.makedirs(reports)
    for path, text in ((os.path.join(logs, "5_2_route.log"), route),
                       (os.path.join(reports, "5_route_drc.rpt"), drc),
                       (os.path.join(root, "sta.rpt"), sta)):
        if text is not None:
            with open(path, "w") as handle:
                handle.write(text)


class Route(unittest.TestCase):
    def test_last_counts_after_routing_are_taken(self):
        self.assertEqual(flow.route_figures(ROUTE_LOG), (0, 1))

    def test_unfinished_route_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_figures(ROUTE_LOG.replace("Complete detail routing", "Start detail routing"))

    def test_missing_violation_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.route_figures(ROUTE_LOG.replace("Number of violations = 7.", "").replace(
                "Number of violations = 0.", "Number of violations = none."))

    def test_antenna_check_before_routing_does_not_count(self):
        log = "[INFO ANT-0002] Found 0 net violations.\n[INFO DRT-0199]   Number of violations = 0.\n" \
              "[INFO DRT-0198] Complete detail routing.\n"
        with self.assertRaises(flow.FlowError):
            flow.route_figures(log)


class DrcReport(unittest.TestCase):
    def test_empty_report_is_clean(self):
        self.assertEqual(flow.drc_report_count(""), 0)

    def test_entries_are_counted(self):
        self.assertEqual(flow.drc_report_count(DRC_REPORT), 2)

    def test_garbled_report_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.drc_report_count("violation list follows\n\tbbox = ( 1, 2 )\n")


class Timing(unittest.TestCase):
    def test_every_corner_and_check_is_read(self):
        unrouted, slacks = flow.sta_figures(STA_REPORT)
        self.assertEqual(unrouted, 2)
        self.assertEqual(len(slacks), 4)
        self.assertEqual(slacks[("hold", "fast")][0], -0.0125)
        self.assertEqual(slacks[("setup", "slow")][1], "raw_bit")

    def test_missing_corner_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.sta_figures(STA_REPORT.replace("slack hold fast", "slack hold typical"))

    def test_garbled_slack_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.sta_figures(STA_REPORT.replace("= 0.6059", "= INF"))

    def test_missing_unrouted_count_fails(self):
        with self.assertRaises(flow.FlowError):
            flow.sta_figures(STA_REPORT.replace("unrouted_nets = 2\n", ""))


class Figures(unittest.TestCase):
    def run_main(self, root):
        output = io.StringIO()
        with contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = flow.main(["flow_figures.py", root])
        return code, output.getvalue()

    def test_figures_are_printed(self):
        with tempfile.TemporaryDirectory() as root:
            write_work(root)
            code, output = self.run_main(root)
        self.assertEqual(code, 0)
        self.assertEqual(output, "violations = 3\nworst_slack_ns = -0.0125\n")

    def test_missing_report_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write_work(root, drc=None)
            code, output = self.run_main(root)
        self.assertEqual((code, output), (1, ""))

    def test_report_against_log_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write_work(root, drc=DRC_REPORT)
            code, output = self.run_main(root)
        self.assertEqual((code, output), (1, ""))

    def test_missing_timing_report_fails(self):
        with tempfile.TemporaryDirectory() as root:
            write_work(root, sta=None)
            code, output = self.run_main(root)
        self.assertEqual((code, output), (1, ""))


class RunFlow(unittest.TestCase):
    def test_missing_flow_fails(self):
        script = os.path.join(os.path.dirname(os.path.dirname(os.path.abspath(__file__))), "flow", "run_flow.sh")
        with tempfile.TemporaryDirectory() as root:
            environment = dict(os.environ, FLOW_HOME=os.path.join(root, "nokit"))
            done = subprocess.run(["bash", script, os.path.join(root, "work")], env=environment,
                                  stdout=subprocess.PIPE, stderr=subprocess.PIPE, text=True, timeout=60)
        self.assertNotEqual(done.returncode, 0)
        self.assertNotIn("violations =", done.stdout)


if __name__ == "__main__":
    unittest.main()

#!/usr/bin/env python3
import contextlib
import io
import os
import subprocess
import sys
import tempfile
import unittest
from unittest import mock

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import health_bench as bench

LOG = """health_tb: pass stuck_1 (fault after 41 bits)
health_tb: FAIL stuck_0 (fault after 164 bits)
health_tb: 1 of 2 checks failed
- Verilator: $finish at 408us
"""


def finished(stdout, code=0):
    return subprocess.CompletedProcess([], code, stdout=stdout)


def case_log(checks, failed=()):
    lines = [f"health_tb: {'FAIL' if name in failed else 'pass'} {name} (detail)" for name in checks]
    lines.append(f"health_tb: {len(failed)} of {len(checks)} checks failed")
    return "\n".join(lines) + "\n"


class Parse(unittest.TestCase):
    def test_failed_checks_are_named(self):
        self.assertEqual(bench.failed_checks(LOG, ("stuck_1", "stuck_0")), ["stuck_0"])

    def test_missing_summary_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.failed_checks(LOG.replace("1 of 2 checks failed", "done"), ("stuck_1", "stuck_0"))

    def test_missing_check_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.failed_checks(LOG, ("stuck_1", "stuck_0", "clean"))

    def test_garbled_check_line_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.failed_checks(LOG.replace("pass stuck_1 (fault after 41 bits)", "pass stuck_1"),
                                ("stuck_1", "stuck_0"))

    def test_summary_against_checks_fails(self):
        with self.assertRaises(bench.BenchError):
            bench.failed_checks(LOG.replace("1 of 2", "0 of 2"), ("stuck_1", "stuck_0"))


class Main(unittest.TestCase):
    def run_main(self, run, which=lambda tool: "/bin/" + tool):
        output = io.StringIO()
        with tempfile.TemporaryDirectory() as work, \
                mock.patch.dict(os.environ, {"SIGNOFF_DIR": work}), \
                mock.patch.object(bench.shutil, "which", which), \
                mock.patch.object(subprocess, "run", run), \
                mock.patch.object(bench.os, "access", lambda path, mode: True), \
                contextlib.redirect_stdout(output), contextlib.redirect_stderr(io.StringIO()):
            code = bench.main()
        return code, output.getvalue()

    def test_failures_are_summed_over_cases(self):
        logs = [finished("")] + [finished(case_log(checks, checks[:1] if case != "direct" else ()))
                                 for case, _, _, checks in bench.CASES]
        code, output = self.run_main(mock.Mock(side_effect=logs))
        self.assertEqual((code, output), (0, f"failures = {len(bench.CASES) - 1}\n"))

    def test_missing_verilator_fails(self):
        code, output = self.run_main(mock.Mock(), which=lambda tool: None)
        self.assertEqual((code, output), (1, ""))

    def test_build_error_fails(self):
        code, output = self.run_main(mock.Mock(return_value=finished("%Error: syntax error", 1)))
        self.assertEqual((code, output), (1, ""))

    def test_missing_model_fails(self):
        with mock.patch.object(bench, "SOURCES", ("rtl/health_test.sv", "model/absent_model.sv")):
            code, output = self.run_main(mock.Mock())
        self.assertEqual((code, output), (1, ""))

    def test_crashed_case_fails(self):
        logs = [finished(""), finished(case_log(bench.CASES[0][3])), finished("%Error: model fatal", 134)]
        code, output = self.run_main(mock.Mock(side_effect=logs))
        self.assertEqual((code, output), (1, ""))

    def test_time_out_fails(self):
        logs = [finished(""), subprocess.TimeoutExpired("Vhealth_tb", 60)]
        code, output = self.run_main(mock.Mock(side_effect=logs))
        self.assertEqual((code, output), (1, ""))


if __name__ == "__main__":
    unittest.main()
